* ROMSI folded-cascode OTA

.subckt romsi_ota avdd avss inp inn out ib en

* enable inverter
XMdisable_p disable en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMdisable_n disable en avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* bias input and 125 nA feeds
XMbias_diode ib ib avdd avdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two 1.5 um fingers, 83 nA/um, gm/ID 16 at L=2, tools/gmid tables; Vsg near 1 V leaves the bias sink 0.6 V at slow
XMtail_feed nbias ib avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one finger of the diode, 125 nA
XMncascode_feed ncascode ib avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one finger, 125 nA
XMtail_diode nbias nbias avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the tail, 125 nA/um, gm/ID 22 at L=2
XMpcascode_sink pcascode nbias avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one tail unit, 125 nA

* cascode gate stacks
* The long device of each stack runs in strong inversion and sets the drop across the
* current sources it copies. A weak-inversion pair would need a W/L ratio in the thousands.
XMpcascode_replica pcascode pcascode pstack avdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of a pfet cascode at half its current
XMpcascode_drop pstack pcascode avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.22 to 0.26 V across the folding sources over the corners
XMncascode_replica ncascode ncascode nstack avss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of an nfet cascode at half its current
XMncascode_drop nstack ncascode avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.17 to 0.19 V across the mirror sinks; L=20 found no operating point at ss

* input pair and tail
XMtail tail nbias avss avss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight tail units, 1.0 uA, a quarter under each folding source so both slew directions keep 1 uA
XMinput_plus fold_plus inp tail avss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA/um, gm/ID 24 at L=1, gm 12 uS sets tau near 1.4 us in phase 2
XMinput_minus fold_minus inn tail avss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XMinput_plus

* folding sources
XMfold_plus fold_plus ib avdd avdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=10 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ ten diode fingers, 1.25 uA, more than the whole tail so the output never starves
XMfold_minus fold_minus ib avdd avdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=10 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as XMfold_plus

* pfet cascodes
XMpcascode_plus mirror pcascode fold_plus avdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 750 nA, 62 nA/um as in the replica, gm/ID 17 at L=1
XMpcascode_minus out pcascode fold_minus avdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XMpcascode_plus

* wide-swing nfet mirror
XMncascode_plus mirror ncascode sink_plus avss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 750 nA, 125 nA/um as in the replica, gm/ID 22 at L=1
XMncascode_minus out ncascode sink_minus avss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMncascode_plus
XMsink_plus sink_plus mirror avss avss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 125 nA/um, gm/ID 22 at L=2, L=2 for output resistance
XMsink_minus sink_minus mirror avss avss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMsink_plus

* power-down clamps
XMoff_ib ib en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMoff_pcascode pcascode en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMoff_nbias nbias disable avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMoff_ncascode ncascode disable avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMoff_mirror mirror disable avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMoff_out out disable avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds out at avss

.ends romsi_ota
