* extracted amplifier leaf
.subckt romsi_amp avdd avss vin ck out
C0 vin avss 10f
C1 ck vin 1f
C2 out avss 4f
.ends
