* ROMSI Cres capacitance

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* hold a phase, phase 1 unless changed
.param phase = 1
Vclk1 clk1 0 {dvdd*phase}
Vclk1_b clk1_b 0 {dvdd*(1 - phase)}
Vclk2 clk2 0 {dvdd*(1 - phase)}
Vclk2_b clk2_b 0 {dvdd*phase}

* hold mode
.param mode = 0
Vmode mode 0 {dvdd*mode}

* drive vres, hold n at vref
Vvref vref 0 0.9
Vvres vres 0 dc 0.9 ac 1
Vn n 0 0.9

* device under test
xcres avdd 0 dvdd 0 n vres vref mode clk1 clk1_b clk2 clk2_b romsi_cres

* saves
.save i(Vn)

.control
* take C from the imaginary part of the current into n, in phase 1 with mode low and high
* The run is at 10 kHz, where the switch path at slow reads Cres within 0.01%, and the real part
* is printed against the imaginary one.
echo "# mode capacitance_F" > cres_samples.txt
foreach mode 0 1
  alterparam mode = $mode
  reset
  ac lin 1 10k 10k
  let capacitance = imag(i(Vn))/(2*pi*10e3)
  let loss = real(i(Vn))/(2*pi*10e3)
  echo "$mode $&capacitance" >> cres_samples.txt
  echo "mode $mode in phase 1: $&capacitance F, real part $&loss F"
  if $mode = 0
    let off_ff = abs(capacitance)*1e15
    echo "off_ff = $&off_ff"
  else
    let loss_pct = 100*abs(real(i(Vn)))/abs(imag(i(Vn)))
    echo "loss_pct = $&loss_pct"
  end
end

* check that phase 2 takes the bottom plate off vres
alterparam phase = 0
reset
ac lin 1 10k 10k
let capacitance = imag(i(Vn))/(2*pi*10e3)
echo "mode 1 in phase 2: $&capacitance F"
let phase2_ff = abs(capacitance)*1e15
echo "phase2_ff = $&phase2_ff"
.endc

.end
