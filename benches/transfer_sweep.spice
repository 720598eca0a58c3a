* ROMSI transfer sweep

* pads
.param cp1=10p cp2=50p

* sensor sweep, one value every three cycles from the eighth clock edge
* Three binary steps of 2.6 pF / 7 count the value index up from 0.7 pF.
.param csen=0.7p cstep={2.6p/7}
Csen1 padtop sweep1 {cstep}
Csen2 padtop sweep2 {2*cstep}
Csen4 padtop sweep4 {4*cstep}
Ssen1 sweep1 padbot step1 0 sensor_switch
Ssen2 sweep2 padbot step2 0 sensor_switch
Ssen4 sweep4 padbot step4 0 sensor_switch
Vstep1 step1 0 PULSE(0 1 {8.25*period} 1n 1n {3*period} {6*period})
Vstep2 step2 0 PULSE(0 1 {11.25*period} 1n 1n {6*period} {12*period})
Vstep4 step4 0 PULSE(0 1 {17.25*period} 1n 1n {12*period} {24*period})

* hold-off code 2, reset released at once, enable before edge 1
Vhold1 hold1_board 0 {dvdd}
Vhold0 hold0_board 0 0
Vmode mode_board 0 0
Ven en_board 0 PWL(0 0 {0.75*period} 0 {0.75*period+20n} {dvdd})
Vrst rst_board 0 PWL(0 0 {0.25*period} 0 {0.25*period+20n} {dvdd})

.save v(vout) v(valid)

.control
tran 100n 1.94m 0 1u
echo "# csen vout valid" > transfer_samples.txt
let index = 0
while index < 8
  let when = (8 + 3*index)*66.6667e-6 - 0.3e-6
  let csen = 0.7e-12 + index*2.6e-12/7
  unlet vsample
  unlet vflag
  meas tran vsample find v(vout) at=$&when
  meas tran vflag find v(valid) at=$&when
  let flag = vflag gt 0.9
  echo "$&csen $&vsample $&flag" >> transfer_samples.txt
  let index = index + 1
end
.endc
