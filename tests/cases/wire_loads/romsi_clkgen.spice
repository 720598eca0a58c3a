* extracted clock leaf
.subckt romsi_clkgen dvdd dvss clk ck
C0 clk dvss 2f
C1 ck dvss 3e-15
C2 ck clk 0.5f
.ends
