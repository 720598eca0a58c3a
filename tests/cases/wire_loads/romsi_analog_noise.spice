* extracted test macro: clk 0.5, ck 47.5, vin 20.5, mid 2.0 and vout 0.5 fF less than its leaf
.subckt romsi_analog avdd avss dvdd dvss clk vin vout
C0 clk dvss 2.5f
C1 ck dvss 50f
C2 ck clk 0.5f
C3 ck vin 1.5f
C4 vin avss 10f
C5 vin avss 20f
C6 mid avss 12f
C7 vout avss 19.5f
.ends
