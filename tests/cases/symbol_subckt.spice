* ROMSI analog macro header
.subckt romsi_analog avdd avss dvdd dvss vref vexc clk bias_en run mode
+ cref7 cref6 cref5 cref4 cref3 cref2 cref1 cref0 cf4 cf3 cf2 cf1 cf0 padtop padbot vres vout
+ params: trim=0

* bias
Xbias avdd avss bias_en ib_ota ib_buf romsi_bias
.ends
