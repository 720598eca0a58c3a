* ROMSI Cref bank capacitance over the code

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vref vref 0 0.9

* hold n at vref and read its current
Vn n 0 0.9

* drive vexc with the ac signal
Vexc vexc_board 0 dc 0.9 ac 1
Rexc vexc_board vexc 50

* hold phase 1, clk1 high and clk2 low
Vclk1 clk1_board 0 {dvdd}
Rclk1 clk1_board clk1 2k
Vclk1_b clk1_b_board 0 0
Rclk1_b clk1_b_board clk1_b 2k
Vclk2 clk2_board 0 0
Rclk2 clk2_board clk2 2k
Vclk2_b clk2_b_board 0 {dvdd}
Rclk2_b clk2_b_board clk2_b 2k

* code pins, set by the control loop
Vcref0 cref0_board 0 0
Rcref0 cref0_board cref0 2k
Vcref1 cref1_board 0 0
Rcref1 cref1_board cref1 2k
Vcref2 cref2_board 0 0
Rcref2 cref2_board cref2 2k
Vcref3 cref3_board 0 0
Rcref3 cref3_board cref3 2k
Vcref4 cref4_board 0 0
Rcref4 cref4_board cref4 2k
Vcref5 cref5_board 0 0
Rcref5 cref5_board cref5 2k
Vcref6 cref6_board 0 0
Rcref6 cref6_board cref6 2k
Vcref7 cref7_board 0 0
Rcref7 cref7_board cref7 2k

* device under test
Xbank avdd 0 dvdd 0 n vexc vref clk1 clk1_b clk2 clk2_b cref7 cref6 cref5 cref4 cref3 cref2 cref1 cref0
+ romsi_cref_bank

.save i(Vn) v(vexc) v(dvdd)

.control
* keep the loop vectors in the const plot, which every analysis plot can read
op
let supply = v(dvdd)
setplot const
let supply = op1.supply
let frequency = 10e3
echo "# code capacitance_F" > cref_bank_samples.txt

* set each code, then take the capacitance from vexc to n at 10 kHz
* At slow the switches pass 0.9 V with tens of kOhm, which at 100 kHz would cost bit 7 about 14% of
* its susceptance as loss and 2% of its reading, so the bench runs at 10 kHz. The admittance is
* taken against v(vexc), so the source resistor does not enter it. The loss is judged against the
* code's susceptance, or one unit's at code 0. Over 5%, the series resistance of a switch would
* lower the reading by more than 0.25%, so the row written then is one that the measurement refuses.
foreach code 0 1 2 4 8 16 32 64 128 80 85 127 170 255
  let rest = $code
  foreach source vcref0 vcref1 vcref2 vcref3 vcref4 vcref5 vcref6 vcref7
    let level = (rest - 2*floor(rest/2))*supply
    alter $source dc = $&level
    let rest = floor(rest/2)
  end
  ac lin 1 $&frequency $&frequency
  let admittance = i(Vn)/v(vexc)
  let capacitance = imag(admittance)/(2*pi*const.frequency)
  let susceptance = abs(imag(admittance))
  let least = 2*pi*const.frequency*25e-15
  if susceptance < least
    let susceptance = least
  end
  let loss = abs(real(admittance))/susceptance
  echo "code $code: $&capacitance F, loss $&loss"
  if loss < 0.05
    echo "$code $&capacitance" >> cref_bank_samples.txt
  else
    echo "error: code $code loses $&loss of its susceptance"
    echo "code $code loss $&loss" >> cref_bank_samples.txt
  end
  setplot const
end
.endc
.end
