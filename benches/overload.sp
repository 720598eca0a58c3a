* ROMSI deep overload of each sign

* fixture
.include $ROOT/benches/romsi_converting.spice
.include $ROOT/benches/romsi_wire_loads.spice
.param cp1=10p cp2=50p

* low side, Cref 80 with a 6 pF sensor, which asks for 0 V
* The model bench also runs the high side, Cref 255 with 0.7 pF (2.18 V asked), by changing the two
* values in the control section. One transient a deck, because the sequencer's co-simulation does
* not start again after a reset.
.param csen=6p

* hold-off code 2, reset released at once, enable before edge 1
Vhold1 hold1_board 0 {dvdd}
Vhold0 hold0_board 0 0
Vmode mode_board 0 0
Ven en_board 0 PWL(0 0 {0.75*period} 0 {0.75*period+20n} {dvdd})
Vrst rst_board 0 PWL(0 0 {0.25*period} 0 {0.25*period+20n} {dvdd})

.save v(vout) v(valid)

.control
echo "# csen vout valid" > overload_samples.txt
let when = 8*66.6667e-6 - 0.3e-6

alterparam cref_code = 80
alterparam csen = 6e-12
reset
tran 100n 0.54m 0 1u
meas tran vsample find v(vout) at=$&when
meas tran vflag find v(valid) at=$&when
let flag = vflag gt 0.9
let capacitance = @csen[c]
echo "$&capacitance $&vsample $&flag" >> overload_samples.txt
.endc
.end
