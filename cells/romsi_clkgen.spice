* ROMSI non-overlap clock generator

.subckt romsi_clkgen dvdd dvss clk run mode clk1 clk1_b clk1a clk1a_b clk2 clk2_b excite excite_b ground

* Every pfet has L=0.25 or longer, because at ff and 70 C a 0.15 um pfet leaks about 27 nA per um
* of width, which alone would spend half of the 1 uW budget.

* invert the clock input
xclock_n clk_inverted clk dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_p clk_inverted clk dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold phase 1 while run is low
* request1 is clk or not run, so it can only change while run is high.
xgate_run_p request1 run dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_clock_p request1 clk_inverted dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_clock_n request1 clk_inverted gate_stack dvss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_run_n gate_stack run dvss dvss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrequest_n request2 request1 dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrequest_p request2 request1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* cross-couple the NANDs
* Each NAND waits for the complement pin of the other phase, so the gap is counted from the
* loaded output edge and holds for any load on the pins.
xnand1_request_p phase1_b request1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand1_feedback_p phase1_b clk2_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand1_request_n phase1_b request1 nand1_stack dvss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand1_feedback_n nand1_stack clk2_b dvss dvss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand2_request_p phase2_b request2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand2_feedback_p phase2_b clk1_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand2_request_n phase2_b request2 nand2_stack dvss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand2_feedback_n nand2_stack clk1_b dvss dvss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* buffer the early phase 1
* clk1a and clk1a_b are taken straight from the NAND, so they lead clk1 by the whole delay line.
* Small drivers serve the 0.1 pF of the bottom-plate switch.
xearly1_n early1 phase1_b dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearly1_p early1 phase1_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xearly1_b_n early1_b early1 dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearly1_b_p early1_b early1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive1a_n clk1a early1_b dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive1a_p clk1a early1_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive1a_b_n clk1a_b early1 dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive1a_b_p clk1a_b early1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* buffer the matching early phase 2
* clk2a drives nothing. It gives phase2_b the same load as phase1_b.
xearly2_n early2 phase2_b dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearly2_p early2 phase2_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xearly2_b_n early2_b early2 dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearly2_b_p early2_b early2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive2a_n clk2a early2_b dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive2a_p clk2a early2_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive2a_b_n clk2a_b early2 dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive2a_b_p clk2a_b early2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* delay phase 1
* Two inverters with L=10 give about 90 ns at tt. Long-channel current moves little with process,
* supply and temperature, so the gap stays between about 80 and 135 ns from ff to ss.
* The dummy gate on the second stage matches the first stage's load, so rising and falling edges
* see the same delay.
xdelay1_a_n delay1_a phase1_b dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay1_a_p delay1_a phase1_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay1_b_n delay1_b delay1_a dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay1_b_p delay1_b delay1_a dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy1_n dvss delay1_b dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy1_p dvdd delay1_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* delay phase 2
xdelay2_a_n delay2_a phase2_b dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2_a_p delay2_a phase2_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay2_b_n delay2_b delay2_a dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2_b_p delay2_b delay2_a dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy2_n dvss delay2_b dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy2_p dvdd delay2_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* square up the delayed phase 1
* The first inverter sees a ramp of several tens of ns. L=0.5 limits its crowbar current.
xsharp1_n late1 delay1_b dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsharp1_p late1 delay1_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsharp1_b_n late1_b late1 dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsharp1_b_p late1_b late1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* drive clk1 and clk1_b
* Sized for 0.5 pF of transmission-gate load with edges under 6 ns at slow.
xdrive1_n clk1 late1_b dvss dvss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive1_p clk1 late1_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.25 ad=0.696 as=0.696 pd=5.38 ps=5.38
xdrive1_b_n clk1_b late1 dvss dvss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive1_b_p clk1_b late1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.25 ad=0.696 as=0.696 pd=5.38 ps=5.38

* square up the delayed phase 2
xsharp2_n late2 delay2_b dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsharp2_p late2 delay2_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsharp2_b_n late2_b late2 dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsharp2_b_p late2_b late2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* drive clk2 and clk2_b
xdrive2_n clk2 late2_b dvss dvss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive2_p clk2 late2_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.25 ad=0.696 as=0.696 pd=5.38 ps=5.38
xdrive2_b_n clk2_b late2 dvss dvss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive2_b_p clk2_b late2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.25 ad=0.696 as=0.696 pd=5.38 ps=5.38

* drive the excitation phases
* ground is clk1 and not mode, excite is clk2 or mode, so padtop stays at vexc in both phases of the
* resistive mode. Each is two gates from late1 or late2, as clk1 and clk2 are, so the gap between
* them follows the clock gap.
xground_n_a ground late1_b dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switch gate is under 20 fF
xground_n_b ground mode dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xground_p_a ground_stack mode dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, twice the inverter pfet
xground_p_b ground late1_b ground_stack dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xground_p_a
xexcite_b_n_a excite_b late2 dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xexcite_b_n_b excite_b mode dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xexcite_b_p_a excite_stack mode dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, twice the inverter pfet
xexcite_b_p_b excite_b late2 excite_stack dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xexcite_b_p_a
xexcite_n excite excite_b dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the w=7 excitation gate is about 20 fF
xexcite_p excite excite_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends romsi_clkgen
