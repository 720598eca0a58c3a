* wire-load test board
Xmacro avdd 0 dvdd 0 clk_in vin_pad
+ vout_pad romsi_analog
