* ROMSI output buffer

.subckt romsi_buffer avdd avss in out ib en

* enable inverter
xenable_p enable_b en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static only
xenable_n enable_b en avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static only

* bias input and sink gate
xbias_diode ib ib avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 17.5 at L=1, tools/gmid tables; L=1 keeps ib near avdd - 0.9 V
xbias_mirror sink_gate ib avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 copy of xbias_diode
xsink_diode sink_gate sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 23.7 at L=2, tools/gmid tables, unit of every sink

* tail, 750 nA
xtail1 tail sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ three units; weak inversion saturates at 0.1 V for input 0.45 V
xtail2 tail sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail3 tail sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair
xinput_plus first_stage in tail avss sky130_fd_pr__nfet_01v8_lvt w=300 l=2 ad=87 as=87 pd=600.58 ps=600.58 $ gm/ID 29.7 at L=2, tools/gmid tables; area for 0.32 mV pair offset sigma, low Vgs for the tail at 0.45 V
xinput_minus mirror feedback tail avss sky130_fd_pr__nfet_01v8_lvt w=300 l=2 ad=87 as=87 pd=600.58 ps=600.58 $ matches xinput_plus

* mirror load
* A short load keeps Vsg near 0.7 V, which leaves the pair 0.1 V at input 1.26 V at ss, 1.7 V, 0 C.
xload_diode mirror mirror avdd avdd sky130_fd_pr__pfet_01v8 w=280 l=0.5 ad=81.2 as=81.2 pd=560.58 ps=560.58 $ gm/ID 22.8 at L=0.5, tools/gmid tables; area for about 0.45 mV offset sigma
xload_out first_stage mirror avdd avdd sky130_fd_pr__pfet_01v8 w=280 l=0.5 ad=81.2 as=81.2 pd=560.58 ps=560.58 $ matches xload_diode

* second stage, 1.5 uA
xdrive1 out first_stage avdd avdd sky130_fd_pr__pfet_01v8 w=560 l=0.5 ad=162.4 as=162.4 pd=1120.58 ps=1120.58 $ two halves, each at the current density of the load so the stage adds no systematic offset
xdrive2 out first_stage avdd avdd sky130_fd_pr__pfet_01v8 w=560 l=0.5 ad=162.4 as=162.4 pd=1120.58 ps=1120.58
xsink1 out sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ six units
xsink2 out sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink3 out sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink4 out sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink5 out sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink6 out sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Miller compensation
* The nulling resistor is res_high_po like the bias resistor, so its product with the drive gm
* holds over the corners.
xnulling first_stage miller avss sky130_fd_pr__res_high_po w=0.35 l=90 $ about 90 kOhm, zero in the left half plane near the output pole
xmiller miller out sky130_fd_pr__cap_mim_m3_1 w=47 l=47 $ about 4.4 pF, bottom plate on out

* unity-gain feedback
* The short resistor gives the loop a second node, feedback, so that a loop-gain probe can be
* placed across it with the loading kept.
xfeedback out feedback avss sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm, pole far above 100 MHz

* power-down clamps
xoff_ib ib en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoff_mirror mirror en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoff_first first_stage en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoff_sink sink_gate enable_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoff_out out enable_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, discharges 2 pF in well under a microsecond

* wire load estimate
Cw_first_stage first_stage avss 10f
Cw_mirror mirror avss 10f
Cw_tail tail avss 5f
Cw_miller miller avss 5f
Cw_out out avss 20f

.ends romsi_buffer
