* ROMSI charge amplifier core
.include romsi_ota.spice
.include romsi_cds.spice

.subckt romsi_core avdd avss vref vexc n out fb padtop ib en clk1 clk1_b clk1a clk1a_b excite excite_b ground

Xota avdd avss vref g out ib en romsi_ota
Xcds avdd avss vref vexc n g fb padtop clk1 clk1_b clk1a clk1a_b excite excite_b ground romsi_cds

.ends romsi_core
