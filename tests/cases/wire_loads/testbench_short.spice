* wire-load test board with one net missing
Xmacro avdd 0 dvdd 0 clk_in vin_pad romsi_analog
