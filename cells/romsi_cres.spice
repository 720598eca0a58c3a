* ROMSI resistive-mode input

.subckt romsi_cres avdd avss dvdd dvss n vres vref mode clk1 clk1_b clk2 clk2_b

* invert mode
Xmode_n mode_b mode dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives three small gates
Xmode_p mode_b mode dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges, L=0.25 against the power-down leak at ff and 70 C

* top-plate select on mode
Xselect_n top mode n avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the bank selects, static, so it injects nothing in operation and adds about 2 fF to N when open
Xselect_p top mode_b n avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the bank selects
Xhold top mode_b vref avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest lvt, only holds the idle top plate on vref

* gate the vres switch from clk1
* sample is clk1 and mode, taken through a NAND from clk1 as in the banks, so the switch opens two
* gate delays after clk1 falls and after Sfb has fixed the charge on N.
Xsample_b_na sample_b clk1 sample_mid dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xsample_b_nb sample_mid mode dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xsample_b_pa sample_b clk1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the bank NANDs, L=0.25 against the power-down leak at ff and 70 C
Xsample_b_pb sample_b mode dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the bank NANDs, L=0.25 against the power-down leak at ff and 70 C
Xsample_n sample sample_b dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xsample_p sample sample_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, L=0.25 against the power-down leak at ff and 70 C

* gate the vref switch from clk2
* restore is clk2 or not mode, so the bottom plate stays on vref in capacitive mode.
Xrestore_na restore clk2_b restore_mid dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrestore_nb restore_mid mode dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrestore_pa restore clk2_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the bank NANDs, L=0.25 against the power-down leak at ff and 70 C
Xrestore_pb restore mode dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the bank NANDs, L=0.25 against the power-down leak at ff and 70 C
Xrestore_b_n restore_b restore dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrestore_b_p restore_b restore dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, L=0.25 against the power-down leak at ff and 70 C

* bottom-plate switches
Xvres_n bottom sample vres avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ with the pfet under 30 kOhm from 0.5 to 1.3 V at slow, about 18 kOhm at worst near 1.0 V
Xvres_p bottom sample_b vres avdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the nfet
Xvref_n bottom restore vref avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes 0.9 V with about 10 kOhm at slow, R x Cres near 30 ns
Xvref_p bottom restore_b vref avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the nfet

* Cres, 12 units of the Cf bank unit
* Twelve units of exactly the Cf unit keep Cres/Cf at 3/4 over the cap corners, because the MIM
* edge term then moves both alike.
XCres_0 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCres_1 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCres_2 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCres_3 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCres_4 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCres_5 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCres_6 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCres_7 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCres_8 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCres_9 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCres_10 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCres_11 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* wire load estimate
Cw_top top avss 5f
Cw_bottom bottom avss 10f
Cw_sample sample dvss 5f
Cw_sample_b sample_b dvss 5f
Cw_restore restore dvss 5f
Cw_restore_b restore_b dvss 5f
Cw_mode_b mode_b dvss 5f

.ends romsi_cres
