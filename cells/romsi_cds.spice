* ROMSI CDS and bottom-plate switches

.subckt romsi_cds avdd avss vref vexc n g fb padtop clk1 clk1_b clk1a clk1a_b excite excite_b ground

* CDS capacitor
* Four 32 um squares give 7.3 pF at low cap and 9.3 pF at high cap, inside 7 to 10 pF.
* The bottom plates (met3, second terminal) sit on N, which Sbp and the loop hold, because they
* carry the larger parasitic and face the substrate. The top plates are on g.
XCcds_0 g n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCcds_1 g n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCcds_2 g n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCcds_3 g n sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* bottom-plate switch
* An lvt nfet carries the current, because at ss, 1.7 V and 0 C neither standard device conducts well at 0.9 V.
XMbottom_n n clk1a vref avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 26 kOhm at slow, N resets with tau under 1 us
XMbottom_p n clk1a_b vref avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same size, its injection opposes the nfet's

* feedback switch
XMfeedback_n g clk1 fb avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 9 kOhm at slow, its pole with Ccds stays near 2 MHz
XMfeedback_p g clk1_b fb avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same size, its injection opposes the nfet's

* excitation switches
* They take their own phases, ground (clk1 and not mode) and excite (clk2 or mode), so padtop stays
* at vexc in both phases of the resistive mode.
XMground padtop ground avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full gate drive at 0 V, under 1 kOhm at slow, a whole phase to discharge padtop
XMexcite_n padtop excite vexc avss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 1.7 kOhm at slow against the 2.7 kOhm allowed
XMexcite_p padtop excite_b vexc avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ little help at 0.9 V, kept small

.ends romsi_cds
