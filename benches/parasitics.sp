* ROMSI Vout shift with the pad parasitics

* fixture
.include $ROOT/benches/romsi_converting.spice
.include $ROOT/benches/romsi_wire_loads.spice

* eight cases of three cycles from the eighth edge: Csen 0.7 then 3.3 pF, each with
* (Cp1, Cp2) of (0, 0), (10, 0), (0, 50), (10, 50) pF
.param csen=0.7p cp1=0 cp2=0
Csen_step padtop sweep_sen 2.6p
Ssen sweep_sen padbot step_sen 0 sensor_switch
Vstep_sen step_sen 0 PWL(0 0 {17.25*period} 0 {17.25*period+1n} 1)
Cp1_step sweep_p1 0 10p
Sp1 padbot sweep_p1 step_p1 0 sensor_switch
Vstep_p1 step_p1 0 PULSE(0 1 {8.25*period} 1n 1n {3*period} {6*period})
Cp2_step sweep_p2 0 50p
Sp2 padtop sweep_p2 step_p2 0 sensor_switch
Vstep_p2 step_p2 0 PULSE(0 1 {11.25*period} 1n 1n {6*period} {12*period})

* hold-off code 2, reset released at once, enable before edge 1
Vhold1 hold1_board 0 {dvdd}
Vhold0 hold0_board 0 0
Vmode mode_board 0 0
Ven en_board 0 PWL(0 0 {0.75*period} 0 {0.75*period+20n} {dvdd})
Vrst rst_board 0 PWL(0 0 {0.25*period} 0 {0.25*period+20n} {dvdd})

.save v(vout) v(valid)

.control
tran 100n 1.94m 0 1u
echo "# csen cp1 cp2 vout" > parasitics_samples.txt
let index = 0
while index < 8
  let when = (8 + 3*index)*66.6667e-6 - 0.3e-6
  let csen = 0.7e-12 + 2.6e-12*(index gt 3.5)
  let cp1 = 10e-12*(index - 2*floor(index/2))
  let cp2 = 50e-12*(floor(index/2) - 2*floor(index/4))
  unlet vsample
  unlet vflag
  meas tran vsample find v(vout) at=$&when
  meas tran vflag find v(valid) at=$&when
  if vflag lt 0.9
    echo "parasitics: valid is low at $&when"
    quit 1
  end
  echo "$&csen $&cp1 $&cp2 $&vsample" >> parasitics_samples.txt
  let index = index + 1
end
.endc
.end
