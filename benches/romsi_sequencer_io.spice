* ROMSI sequencer in d_cosim

.subckt romsi_sequencer_io dvdd dvss clk rst_n en mode holdoff1 holdoff0 bias_en run valid mode_held

* sample the inputs at half supply
* With a 0.1 ns delay the Icarus shim reported a time reversal at ss, 1.7 V and 0 C, an error line
* that voids the run. A 1 ns delay, like that of an input buffer, avoids it.
.model sequencer_input adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=1n fall_delay=1n)
ainputs [%vd(clk dvss) %vd(rst_n dvss) %vd(en dvss) %vd(mode dvss) %vd(holdoff1 dvss) %vd(holdoff0 dvss)]
+ [clk_digital rst_n_digital en_digital mode_digital holdoff1_digital holdoff0_digital] sequencer_input

* run the compiled RTL in Icarus
* Ports follow the module's order, and holdoff[1:0] enters with its high bit first.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/romsi_sequencer.vvp"]
asequencer [clk_digital rst_n_digital en_digital mode_digital holdoff1_digital holdoff0_digital]
+ [bias_en_digital run_digital valid_digital mode_held_digital] sequencer

* return the outputs to analog
* The bridge edges are set here because XSPICE bridges default to 1 ns delays.
.model sequencer_output dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} input_load=1f
+ t_rise=1n t_fall=1n)
aoutputs [bias_en_digital run_digital valid_digital mode_held_digital]
+ [bias_en_bridge run_bridge valid_bridge mode_held_bridge] sequencer_output

* drive the macro through kit inverters
xbias_en_first bias_en_bridge dvss dvss dvdd dvdd bias_en_inverted sky130_fd_sc_hd__inv_1
xbias_en_second bias_en_inverted dvss dvss dvdd dvdd bias_en sky130_fd_sc_hd__inv_1
xrun_first run_bridge dvss dvss dvdd dvdd run_inverted sky130_fd_sc_hd__inv_1
xrun_second run_inverted dvss dvss dvdd dvdd run sky130_fd_sc_hd__inv_1
xvalid_first valid_bridge dvss dvss dvdd dvdd valid_inverted sky130_fd_sc_hd__inv_1
xvalid_second valid_inverted dvss dvss dvdd dvdd valid sky130_fd_sc_hd__inv_1
xmode_first mode_held_bridge dvss dvss dvdd dvdd mode_held_inverted sky130_fd_sc_hd__inv_1
xmode_second mode_held_inverted dvss dvss dvdd dvdd mode_held sky130_fd_sc_hd__inv_1

.ends romsi_sequencer_io
