* wire-load test macro: a clock leaf, an amplifier and a buffer
.subckt romsi_analog avdd avss dvdd dvss clk vin vout
Xclock dvdd dvss clk ck romsi_clkgen
Xamp avdd avss vin ck mid romsi_amp
Xbuf avdd avss mid vout romsi_buf
.ends
