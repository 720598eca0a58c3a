* ROMSI beta-multiplier bias

.subckt romsi_bias avdd avss en ib_ota ib_buf

* enable inverters
* The second inverter makes a copy of en on avdd for the pfet clamps. Driven from en itself, whose
* high level is dvdd, a clamp sat at Vsg = avdd - dvdd and took bias current whenever dvdd ran
* below avdd (0.2 V at avdd 1.9 V, dvdd 1.7 V).
xenable_p enable_b en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static only
xenable_n enable_b en avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static only
xenable2_p enable enable_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static only
xenable2_n enable enable_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static only

* pfet mirror
xmirror_diode gate_p gate_p avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 17.7 at L=2, tools/gmid tables; L=2 keeps Vsg near 1 V for headroom at slow
xmirror_out gate_n gate_p avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xmirror_diode

* nfet pair, 1 to 8
xunit_diode gate_n gate_n avss avss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 22 at L=4, tools/gmid tables, near weak inversion so the current follows Ut/R
xwide1 gate_p gate_n source_r avss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight copies of the unit, K=8, gm/ID 24.4
xwide2 gate_p gate_n source_r avss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xwide3 gate_p gate_n source_r avss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xwide4 gate_p gate_n source_r avss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xwide5 gate_p gate_n source_r avss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xwide6 gate_p gate_n source_r avss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xwide7 gate_p gate_n source_r avss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xwide8 gate_p gate_n source_r avss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* degeneration resistor, 290 kOhm
xdegeneration1 source_r r1 avss sky130_fd_pr__res_high_po w=0.35 l=48 $ six 48 um segments, 250 nA at the middle of the corner spread
xdegeneration2 r1 r2 avss sky130_fd_pr__res_high_po w=0.35 l=48
xdegeneration3 r2 r3 avss sky130_fd_pr__res_high_po w=0.35 l=48
xdegeneration4 r3 r4 avss sky130_fd_pr__res_high_po w=0.35 l=48
xdegeneration5 r4 r5 avss sky130_fd_pr__res_high_po w=0.35 l=48
xdegeneration6 r5 avss avss sky130_fd_pr__res_high_po w=0.35 l=48

* cascode gate
* Long devices are series stacks of L=6, because the kit's 8 to 20 um bin fails its own
* parameter check at ss and ff for some widths.
xcascode_source cascode_n gate_p avdd avdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of xmirror_diode, 125 nA
xcascode_diode1 cascode_n cascode_n stack1 avss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series act as one L=18 diode in strong inversion
xcascode_diode2 stack1 cascode_n stack2 avss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcascode_diode3 stack2 cascode_n avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output sinks
xsink_ota tail_ota gate_n avss avss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xunit_diode, 250 nA
xcascode_ota ib_ota cascode_n tail_ota avss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 24.3 at L=1, low Vgs so the pin holds its current down to about 0.2 V
xsink_buf tail_buf gate_n avss avss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xunit_diode, 250 nA
xcascode_buf ib_buf cascode_n tail_buf avss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xcascode_ota

* start-up
* The pull-up chain takes its gates from cascode_n, so it is fully on only while the core is
* dead, and carries 1 to 50 nA once the core runs.
xstart_enable pull1 enable_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xstart_pull1 pull2 cascode_n pull1 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four in series, weak pull-up
xstart_pull2 pull3 cascode_n pull2 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_pull3 pull4 cascode_n pull3 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_pull4 start cascode_n pull4 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_sense start gate_n avss avss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xunit_diode, outruns the pull-up once the core runs
xstart_inject gate_p start gate_n avss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak kick from gate_p into gate_n
xstart_clear start enable_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* power-down clamps
xoff_gate_p gate_p enable avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoff_gate_n gate_n enable_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoff_cascode cascode_n enable_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends romsi_bias
