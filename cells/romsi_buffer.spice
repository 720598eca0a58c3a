* ROMSI output buffer

.subckt romsi_buffer avdd avss in out ib en

* enable inverters
* The second inverter makes a copy of en on avdd for the pfet clamps. Driven from en itself, whose
* high level is dvdd, a clamp sat at Vsg = avdd - dvdd and took bias current whenever dvdd ran
* below avdd (0.2 V at avdd 1.9 V, dvdd 1.7 V).
xenable_p enable_b en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static only
xenable_n enable_b en avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static only
xenable2_p enable enable_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static only
xenable2_n enable enable_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static only

* bias input and sink reference
xbias_diode ib ib avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 17.5 at L=1, tools/gmid tables; L=1 keeps ib near avdd - 0.9 V
xbias_mirror sink_reference ib avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xbias_diode in W and L, so the sink reference runs at ib with no ratio error
xsink_diode sink_reference sink_reference avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 23.7 at L=2, tools/gmid tables; the long gate gives the sinks their output resistance, and its Vgs is the one that every sink and tail unit shares

* sink gate filter
* The bias current noise, copied twelve times into out and nine times into the tail, was most of
* the output noise. No current flows in the filter, so it adds no offset to the sinks.
xfilter1 sink_reference filter1 avss sky130_fd_pr__res_high_po w=0.35 l=100 $ seven 100 um segments, about 0.66 MOhm
xfilter2 filter1 filter2 avss sky130_fd_pr__res_high_po w=0.35 l=100
xfilter3 filter2 filter3 avss sky130_fd_pr__res_high_po w=0.35 l=100
xfilter4 filter3 filter4 avss sky130_fd_pr__res_high_po w=0.35 l=100
xfilter5 filter4 filter5 avss sky130_fd_pr__res_high_po w=0.35 l=100
xfilter6 filter5 filter6 avss sky130_fd_pr__res_high_po w=0.35 l=100
xfilter7 filter6 sink_gate avss sky130_fd_pr__res_high_po w=0.35 l=100
xfilter_cap sink_gate avss sky130_fd_pr__cap_mim_m3_1 w=84 l=84 $ about 14 pF, corner near 17 kHz; holds the kick from out and tail through the sink and tail gates to a settling tail under 0.01%, and the 9.3 us time constant leaves the gates settled within the shortest hold-off

* tail, 2.25 uA
xtail1 tail sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ nine units; the tail sets the pair's gm, which with the 15.6 pF Miller capacitor sets the bandwidth; weak inversion saturates at 0.1 V for input 0.45 V
xtail2 tail sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail3 tail sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail4 tail sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail5 tail sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail6 tail sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail7 tail sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail8 tail sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail9 tail sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair
xinput_plus first_stage in tail avss sky130_fd_pr__nfet_01v8_lvt w=730 l=0.5 ad=211.7 as=211.7 pd=1460.58 ps=1460.58 $ gm/ID 28.0 at L=0.5, tools/gmid tables; W sized for the Vgs of 0.272 V that leaves the tail its 0.1 V at input 0.45 V, and the short gate keeps the input load under 0.8 pF
xinput_minus mirror feedback tail avss sky130_fd_pr__nfet_01v8_lvt w=730 l=0.5 ad=211.7 as=211.7 pd=1460.58 ps=1460.58 $ matches xinput_plus

* mirror load
* A short load keeps Vsg near 0.7 V, which leaves the pair 0.1 V at input 1.26 V at ss, 1.7 V, 0 C.
xload_diode mirror mirror avdd avdd sky130_fd_pr__pfet_01v8 w=840 l=0.5 ad=243.6 as=243.6 pd=1680.58 ps=1680.58 $ gm/ID 22.8 at L=0.5, tools/gmid tables; the width holds Vsg near 0.7 V, which leaves the pair its headroom at input 1.26 V
xload_out first_stage mirror avdd avdd sky130_fd_pr__pfet_01v8 w=840 l=0.5 ad=243.6 as=243.6 pd=1680.58 ps=1680.58 $ matches xload_diode

* second stage, 3 uA
* The sinks carry more than the tail, so out falls at the slew rate that the Miller capacitor sets.
xdrive1 out first_stage avdd avdd sky130_fd_pr__pfet_01v8 w=560 l=0.5 ad=162.4 as=162.4 pd=1120.58 ps=1120.58 $ four quarters; their gm puts the output pole into 2 pF above the unity gain, and at the current density of the load the stage adds no systematic offset
xdrive2 out first_stage avdd avdd sky130_fd_pr__pfet_01v8 w=560 l=0.5 ad=162.4 as=162.4 pd=1120.58 ps=1120.58
xdrive3 out first_stage avdd avdd sky130_fd_pr__pfet_01v8 w=560 l=0.5 ad=162.4 as=162.4 pd=1120.58 ps=1120.58
xdrive4 out first_stage avdd avdd sky130_fd_pr__pfet_01v8 w=560 l=0.5 ad=162.4 as=162.4 pd=1120.58 ps=1120.58
xsink1 out sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twelve units; they sink more than the tail, so out falls at the slew rate that the Miller capacitor sets, and the long gate keeps the second stage's gain
xsink2 out sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink3 out sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink4 out sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink5 out sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink6 out sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink7 out sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink8 out sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink9 out sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink10 out sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink11 out sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink12 out sink_gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Miller compensation
* The nulling resistor is res_high_po like the bias resistor, so its product with the drive gm
* holds over the corners.
xnulling first_stage miller avss sky130_fd_pr__res_high_po w=0.35 l=25 $ about 24 kOhm, zero in the left half plane near the output pole
xmiller miller out sky130_fd_pr__cap_mim_m3_1 w=88 l=88 $ about 15.6 pF, bottom plate on out; with the first-stage gm it lowers the bandwidth that the noise fills

* output capacitor
* The second stage's noise at out falls as kT over the capacitance there. The short pair's gate
* no longer adds about 1.6 pF to out through the feedback node, so this capacitor puts it back.
xout_cap out avss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ about 1.6 pF, top plate on out; keeps the noise at fast under 90 uV with margin

* unity-gain feedback
* The short resistor gives the loop a second node, feedback, so that a loop-gain probe can be
* placed across it with the loading kept.
xfeedback out feedback avss sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm, pole far above 100 MHz

* power-down clamps
xoff_ib ib enable avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoff_mirror mirror enable avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoff_first first_stage enable avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoff_sink sink_gate enable_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, on the filtered side so the sinks and tail turn off at once
xoff_out out enable_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, discharges 2 pF in well under a microsecond

.ends romsi_buffer
