* ROMSI folded-cascode OTA

.subckt romsi_ota avdd avss inp inn out ib en

* enable inverters
* The second inverter makes a copy of en on avdd for the pfet clamps. Driven from en itself, whose
* high level is dvdd, a clamp sat at Vsg = avdd - dvdd and took bias current whenever dvdd ran
* below avdd (0.2 V at avdd 1.9 V, dvdd 1.7 V).
XMdisable_p disable en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMdisable_n disable en avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMenable2_p enable disable avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static only
XMenable2_n enable disable avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static only

* bias input and 125 nA feeds
XMbias_diode ib ib avdd avdd sky130_fd_pr__pfet_01v8 w=3 l=4 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two 1.5 um fingers, 83 nA/um, gm/ID 14.4 at L=4, tools/gmid tables; Vsg near 1.1 V leaves the bias sink 0.59 V at slow
XMtail_feed nbias ib avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one finger of the diode, 125 nA
XMncascode_feed ncascode ib avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one finger, 125 nA
XMtail_diode nbias nbias avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the tail, 125 nA/um, gm/ID 22 at L=2
XMpcascode_sink pcascode nbias avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one tail unit, 125 nA

* tail bias filter
* The degenerated mirror is slower than the direct path to the output, so tail current noise
* above a few hundred kHz no longer cancels there. About 1 pF on nbias filters it.
XCnbias nbias avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* cascode gate stacks
* The long device of each stack runs in strong inversion and sets the drop across the
* current sources it copies. A weak-inversion pair would need a W/L ratio in the thousands.
XMpcascode_replica pcascode pcascode pstack avdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 62 nA/um, the current density of the pfet cascodes
XMpcascode_drop pstack pcascode avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.19 to 0.23 V across the folding sources over the corners
XMncascode_replica ncascode ncascode nstack avss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 125 nA/um, the current density of the nfet cascodes
XMncascode_drop nstack ncascode nstack_lower avss sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.17 to 0.19 V over the corners; L=20 found no operating point at ss

* cascode drop resistors
* The nfet cascode gate must follow the sink degeneration over the res corners, or the sinks lose
* their drain voltage at high res. 24 segments of the degeneration's own size carry the stack's
* 125 nA and drop 0.10 to 0.16 V, about 0.86 of the degeneration drop at every corner.
* Fewer segments leave the sinks short at high res, more squeeze the cascodes at out = 0.45 V.
XRncascode_drop_1 nstack_lower nstack_1 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ the degeneration's segment, so the two track
XRncascode_drop_2 nstack_1 nstack_2 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_3 nstack_2 nstack_3 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_4 nstack_3 nstack_4 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_5 nstack_4 nstack_5 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_6 nstack_5 nstack_6 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_7 nstack_6 nstack_7 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_8 nstack_7 nstack_8 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_9 nstack_8 nstack_9 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_10 nstack_9 nstack_10 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_11 nstack_10 nstack_11 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_12 nstack_11 nstack_12 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_13 nstack_12 nstack_13 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_14 nstack_13 nstack_14 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_15 nstack_14 nstack_15 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_16 nstack_15 nstack_16 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_17 nstack_16 nstack_17 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_18 nstack_17 nstack_18 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_19 nstack_18 nstack_19 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_20 nstack_19 nstack_20 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_21 nstack_20 nstack_21 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_22 nstack_21 nstack_22 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_23 nstack_22 nstack_23 avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1
XRncascode_drop_24 nstack_23 avss avss sky130_fd_pr__res_high_po w=0.35 l=41 $ as XRncascode_drop_1

* input pair and tail
XMtail tail nbias avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ten tail units, 1.25 uA
XMinput_plus fold_plus inp tail avss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ eight 5 um fingers, 16 nA/um, gm/ID 23.6 at L=4, gm 15 uS; 160 um2 of gate keeps the flicker noise left after CDS small
XMinput_minus fold_minus inn tail avss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XMinput_plus

* folding sources
XMfold_plus fold_plus ib avdd avdd sky130_fd_pr__pfet_01v8 w=18 l=4 nf=12 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ twelve diode fingers, 1.5 uA, more than the whole tail so the output never starves; gm/ID 14.4 at L=4 for lower noise than at L=2
XMfold_minus fold_minus ib avdd avdd sky130_fd_pr__pfet_01v8 w=18 l=4 nf=12 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as XMfold_plus

* pfet cascodes
XMpcascode_plus mirror pcascode fold_plus avdd sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 875 nA, 62 nA/um as in the replica, gm/ID 17 at L=1
XMpcascode_minus out pcascode fold_minus avdd sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ as XMpcascode_plus

* wide-swing nfet mirror
XMncascode_plus mirror ncascode sink_plus avss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 875 nA, 125 nA/um as in the replica, gm/ID 22 at L=1
XMncascode_minus out ncascode sink_minus avss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as XMncascode_plus
XMsink_plus sink_plus mirror degenerate_plus avss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 125 nA/um, gm/ID 22 at L=2
XMsink_minus sink_minus mirror degenerate_minus avss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as XMsink_plus

* sink degeneration
* About 165 kOhm under each sink drops 0.15 V and divides the sink's own thermal and flicker
* noise power by (1 + gm R) squared, about 18. Undegenerated, the sinks were the largest
* noise source of the OTA.
XRdegenerate_plus_1 degenerate_plus degenerate_plus_1 avss sky130_fd_pr__res_high_po w=0.35 l=41
XRdegenerate_plus_2 degenerate_plus_1 degenerate_plus_2 avss sky130_fd_pr__res_high_po w=0.35 l=41
XRdegenerate_plus_3 degenerate_plus_2 degenerate_plus_3 avss sky130_fd_pr__res_high_po w=0.35 l=41
XRdegenerate_plus_4 degenerate_plus_3 avss avss sky130_fd_pr__res_high_po w=0.35 l=41
XRdegenerate_minus_1 degenerate_minus degenerate_minus_1 avss sky130_fd_pr__res_high_po w=0.35 l=41
XRdegenerate_minus_2 degenerate_minus_1 degenerate_minus_2 avss sky130_fd_pr__res_high_po w=0.35 l=41
XRdegenerate_minus_3 degenerate_minus_2 degenerate_minus_3 avss sky130_fd_pr__res_high_po w=0.35 l=41
XRdegenerate_minus_4 degenerate_minus_3 avss avss sky130_fd_pr__res_high_po w=0.35 l=41

* output load
* About 6 pF limits the noise bandwidth of the unity-gain phase. More slows phase 2 so much
* that Gs moves Vout with Cp1: 8 pF gave a parasitic shift of 0.25% of span at tt.
XCload_1 out avss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCload_2 out avss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCload_3 out avss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* power-down clamps
XMoff_ib ib enable avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMoff_pcascode pcascode enable avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMoff_nbias nbias disable avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMoff_ncascode ncascode disable avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMoff_mirror mirror disable avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMoff_out out disable avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds out at avss

.ends romsi_ota
