* ROMSI Cf bank capacitance

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* hold phase 2
Vclk1 clk1 0 0
Vclk1_b clk1_b 0 {dvdd}
Vclk2 clk2 0 {dvdd}
Vclk2_b clk2_b 0 0

* code bits
.param code = 0
Vcf0 cf0 0 {dvdd*(floor(code) - 2*floor(code/2))}
Vcf1 cf1 0 {dvdd*(floor(code/2) - 2*floor(code/4))}
Vcf2 cf2 0 {dvdd*(floor(code/4) - 2*floor(code/8))}
Vcf3 cf3 0 {dvdd*(floor(code/8) - 2*floor(code/16))}
Vcf4 cf4 0 {dvdd*(floor(code/16) - 2*floor(code/32))}

* drive out, hold n at vref
Vvref vref 0 0.9
Vout out 0 dc 0.9 ac 1
Vn n 0 0.9

* device under test
xbank avdd 0 dvdd 0 n out vref clk1 clk1_b clk2 clk2_b cf4 cf3 cf2 cf1 cf0 romsi_cf_bank

* saves
.save i(Vn)

.control
echo "# code capacitance_F" > cf_bank_samples.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  ac lin 1 10k 10k

  * take C from the imaginary part of the current into n
  * The bit 4 path has about 40 kOhm of switches at slow, which would read its 4 pF 1% low at
  * 100 kHz, so the bench runs at 10 kHz and prints the real part against the imaginary one.
  let capacitance = imag(i(Vn))/(2*pi*10e3)
  let loss_pct = 100*abs(real(i(Vn)))/abs(imag(i(Vn)))
  echo "$code $&capacitance" >> cf_bank_samples.txt
  echo "code $code: $&capacitance F"
  echo "loss_pct = $&loss_pct"
end
.endc

.end
