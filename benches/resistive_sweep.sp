* ROMSI resistive transfer at 1 kHz up to 1.3 MOhm

* fixture
.include $ROOT/benches/romsi_testbench.spice
.include $ROOT/benches/romsi_sequencer_io.spice
.include $ROOT/benches/romsi_wire_loads.spice
.param csen=2p cp1=10p cp2=50p

* 1 kHz clock, high in phase 1, rising edges at multiples of the period
.param period=1m
Vclk clk_board 0 PULSE(0 {dvdd} 0 20n 20n {period/2-20n} {period})

* sequencer, its controls through 2 kOhm
Ren en_board en 2k
Rmode mode_board mode 2k
Rrst rst_board rst_n 2k
Rhold1 hold1_board holdoff1 2k
Rhold0 hold0_board holdoff0 2k
Xsequencer dvdd dvss clk rst_n en mode holdoff1 holdoff0 bias_en run valid mode_held romsi_sequencer_io

* bench current reference into vres
Iref avss vres DC 1u

* sensor sweep, one value a cycle from the eighth clock edge
* Three binary steps of 800 kOhm / 7 count the value index up from 500 kOhm. Each step opens the
* switch across its resistor in the phase 2 before the phase 1 that samples the new value, while
* the Cres bottom plate sits on vref, so vres settles through Rsen x 10 pF (13 us at 1.3 MOhm)
* first. The sample at edge 8 + index converts the vres held at the end of the phase 1 before it.
.param rsen=500k rstep={800k/7}
Rsen_base vres chain1 {rsen}
Rsen1 chain1 chain2 {rstep}
Rsen2 chain2 chain4 {2*rstep}
Rsen4 chain4 avss {4*rstep}
Ssen1 chain1 chain2 step1 0 sensor_switch
Ssen2 chain2 chain4 step2 0 sensor_switch
Ssen4 chain4 avss step4 0 sensor_switch
Vstep1 step1 0 PULSE(1 0 {7.75*period} 1n 1n {period} {2*period})
Vstep2 step2 0 PULSE(1 0 {8.75*period} 1n 1n {2*period} {4*period})
Vstep4 step4 0 PULSE(1 0 {10.75*period} 1n 1n {4*period} {8*period})

* resistive mode from before the wake-up, Cref code 0
* The fixture ties cref6 and cref4 high for code 80. Those ties are opened in the control section.
Vmode mode_board 0 {dvdd}
Rcode_cref6 cref6 dvss 2k
Rcode_cref4 cref4 dvss 2k

* hold-off code 2, reset released at once, enable before edge 1
Vhold1 hold1_board 0 {dvdd}
Vhold0 hold0_board 0 0
Ven en_board 0 PWL(0 0 {0.75*period} 0 {0.75*period+20n} {dvdd})
Vrst rst_board 0 PWL(0 0 {0.25*period} 0 {0.25*period+20n} {dvdd})

.save v(vout) v(valid)

.control
* open the fixture's code 80 ties
foreach tie rcref6 rcref4
  alter $tie = 1e15
end

tran 100n 15.01m

* sample Vout at the end of each phase 2
echo "# rsen vout valid" > resistive_sweep_samples.txt
let index = 0
while index < 8
  let when = (8 + index)*1e-3 - 0.3e-6
  let rsen = 500e3 + index*800e3/7
  unlet vsample
  unlet vflag
  meas tran vsample find v(vout) at=$&when
  meas tran vflag find v(valid) at=$&when
  let flag = vflag gt 0.9
  echo "$&rsen $&vsample $&flag" >> resistive_sweep_samples.txt
  let index = index + 1
end
.endc
.end
