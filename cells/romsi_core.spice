* ROMSI charge amplifier core
.include romsi_ota.spice
.include romsi_cds.spice

.subckt romsi_core avdd avss vref vexc n out fb padtop ib en clk1 clk1_b clk1a clk1a_b clk2 clk2_b

Xota avdd avss vref g out ib en romsi_ota
Xcds avdd avss vref vexc n g fb padtop clk1 clk1_b clk1a clk1a_b clk2 clk2_b romsi_cds

* wire loads
Cw_g g avss 5f $ wire load estimate, short route from Ccds to the input pair
Cw_n n avss 15f $ wire load estimate
Cw_out out avss 10f $ wire load estimate
Cw_padtop padtop avss 10f $ wire load estimate
Cw_vref vref avss 10f $ wire load estimate

.ends romsi_core
