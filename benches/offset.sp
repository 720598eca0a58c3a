* ROMSI untrimmed offset at Csen equal to Cref

* fixture
.include $ROOT/benches/romsi_converting.spice
.include $ROOT/benches/romsi_wire_loads.spice
.param csen=2p cp1=10p cp2=50p

* hold-off code 2, reset released at once, enable before edge 1
Vhold1 hold1_board 0 {dvdd}
Vhold0 hold0_board 0 0
Vmode mode_board 0 0
Ven en_board 0 PWL(0 0 {0.75*period} 0 {0.75*period+20n} {dvdd})
Vrst rst_board 0 PWL(0 0 {0.25*period} 0 {0.25*period+20n} {dvdd})

.save v(vout) v(vref) v(valid)

.control
tran 100n 540u 0 1u
let when = 8*66.6667e-6 - 0.3e-6
meas tran vsample find v(vout) at=$&when
meas tran vpin find v(vref) at=$&when
meas tran vflag find v(valid) at=$&when
if vflag lt 0.9
  echo "offset: valid is low at the sample"
  quit 1
end
let offset = 1000*(vsample - vpin)
echo "offset_mv = $&offset"
.endc
.end
