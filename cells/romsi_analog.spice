* ROMSI analog macro
.include romsi_bias.spice
.include romsi_clkgen.spice
.include romsi_core.spice
.include romsi_cref_bank.spice
.include romsi_cf_bank.spice
.include romsi_buffer.spice
.include romsi_cres.spice

.subckt romsi_analog avdd avss dvdd dvss vref vexc clk bias_en run mode
+ cref7 cref6 cref5 cref4 cref3 cref2 cref1 cref0 cf4 cf3 cf2 cf1 cf0 padtop padbot vres vout

* bias and clocks
Xbias avdd avss bias_en ib_ota ib_buf romsi_bias
Xclock dvdd dvss clk run mode clk1 clk1_b clk1a clk1a_b clk2 clk2_b excite excite_b ground romsi_clkgen

* charge amplifier with CDS
* out and fb are the two sides of the OTA loop, joined here
Xcore avdd avss vref vexc padbot out out padtop ib_ota bias_en clk1 clk1_b clk1a clk1a_b excite excite_b ground
+ romsi_core

* capacitor banks
Xcref avdd avss dvdd dvss padbot vexc vref clk1 clk1_b clk2 clk2_b
+ cref7 cref6 cref5 cref4 cref3 cref2 cref1 cref0 romsi_cref_bank
Xcf avdd avss dvdd dvss padbot out vref clk1 clk1_b clk2 clk2_b cf4 cf3 cf2 cf1 cf0 romsi_cf_bank

* resistive-mode input
Xcres avdd avss dvdd dvss padbot vres vref mode clk1 clk1_b clk2 clk2_b romsi_cres

* output buffer
Xbuffer avdd avss out vout ib_buf bias_en romsi_buffer

.ends romsi_analog
