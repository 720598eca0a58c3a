* ROMSI resistive transfer over the Rsen sweep

* fixture
.include $ROOT/benches/romsi_converting.spice
.include $ROOT/benches/romsi_wire_loads.spice
.param csen=2p cp1=10p cp2=50p

* bench current reference into vres
Iref avss vres DC 10u

* sensor sweep, one value every three cycles from the eighth clock edge
* Three binary steps of 80 kOhm / 7 count the value index up from 50 kOhm. Each step opens the
* switch across its resistor in phase 2, while the Cres bottom plate sits on vref, so vres settles
* through Rsen x 10 pF before the next phase 1 samples it.
.param rsen=50k rstep={80k/7}
Rsen_base vres chain1 {rsen}
Rsen1 chain1 chain2 {rstep}
Rsen2 chain2 chain4 {2*rstep}
Rsen4 chain4 avss {4*rstep}
Ssen1 chain1 chain2 step1 0 sensor_switch
Ssen2 chain2 chain4 step2 0 sensor_switch
Ssen4 chain4 avss step4 0 sensor_switch
Vstep1 step1 0 PULSE(1 0 {8.75*period} 1n 1n {3*period} {6*period})
Vstep2 step2 0 PULSE(1 0 {11.75*period} 1n 1n {6*period} {12*period})
Vstep4 step4 0 PULSE(1 0 {17.75*period} 1n 1n {12*period} {24*period})

* resistive mode from before the wake-up, Cref code 0
* The fixture ties cref6 and cref4 high for code 80. Those ties are opened in the control section,
* because the fixture is shared with every other deck.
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

tran 100n 1.94m 0 1u

* sample Vout at the end of each third phase 2
echo "# rsen vout valid" > resistive_samples.txt
let index = 0
while index < 8
  let when = (8 + 3*index)*66.6667e-6 - 0.3e-6
  let rsen = 50e3 + index*80e3/7
  unlet vsample
  unlet vflag
  meas tran vsample find v(vout) at=$&when
  meas tran vflag find v(valid) at=$&when
  let flag = vflag gt 0.9
  echo "$&rsen $&vsample $&flag" >> resistive_samples.txt
  let index = index + 1
end
.endc
.end
