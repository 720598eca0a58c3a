* ROMSI active power at 15 kHz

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

.csparam avdd_volts = {vdd}
.csparam dvdd_volts = {dvdd}
.save i(Vavdd) i(Vdvdd) i(Vdvdd_sequencer) i(Vvref) i(Vvexc) v(valid) v(vout)

.control
tran 100n 803.4u 0 1u
let from = 8*66.6667e-6
let to = 12*66.6667e-6
meas tran iavdd avg i(Vavdd) from=$&from to=$&to
meas tran idvdd avg i(Vdvdd) from=$&from to=$&to
meas tran isequencer avg i(Vdvdd_sequencer) from=$&from to=$&to
meas tran ivref avg i(Vvref) from=$&from to=$&to
meas tran ivexc avg i(Vvexc) from=$&from to=$&to
meas tran vflag find v(valid) at=$&from
let sample_at = to - 0.3e-6
meas tran vsample find v(vout) at=$&sample_at
if vflag lt 0.9 | abs(vsample - 0.9) gt 0.1
  echo "power: the macro is not converting"
  quit 1
end
* every source counted at its own voltage, a source that takes power back counts as negative
let supply = -(avdd_volts*iavdd + dvdd_volts*(idvdd + isequencer) + 0.9*ivref + 0.9*ivexc)
let active = supply*1e6
let analog = -avdd_volts*iavdd*1e6
echo "avdd_uw = $&analog"
echo "active_uw = $&active"
.endc
.end
