+ padtop padbot vres vout romsi_analog
Xmacro avdd avss dvdd dvss vref vexc clk bias_en run mode_held cref7 cref6 cref5 cref4 cref3 cref2 cref1 cref0 cf4 cf3 cf2 cf1 cf0
+ padtop padbot vres vout romsi_analog
.end
