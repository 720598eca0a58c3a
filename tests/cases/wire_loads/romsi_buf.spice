* extracted buffer leaf
.subckt romsi_buf avdd avss in out
C0 in avss 6f
C1 out avss 20f
.ends
