* ROMSI power-down current after a burst

* fixture
.include $ROOT/benches/romsi_converting.spice
.include $ROOT/benches/romsi_wire_loads.spice
.param csen=2p cp1=10p cp2=50p

* burst past the first flag at edge 6, en dropped in phase 2 before edge 7
Vhold1 hold1_board 0 {dvdd}
Vhold0 hold0_board 0 0
Vmode mode_board 0 0
Ven en_board 0 PWL(0 0 {0.75*period} 0 {0.75*period+20n} {dvdd} {6.75*period} {dvdd} {6.75*period+20n} 0)
Vrst rst_board 0 PWL(0 0 {0.25*period} 0 {0.25*period+20n} {dvdd})

.save i(Vavdd) i(Vdvdd) v(valid) v(vout)

.control
tran 100n 686.7u 0 1u
let flag_at = 6*66.6667e-6 + 1e-6
meas tran vflag find v(valid) at=$&flag_at
if vflag lt 0.9
  echo "powerdown: the burst never reached its first flag"
  quit 1
end
* check that the burst converted, Csen equal to Cref gives vref
let sample_at = 6*66.6667e-6 - 0.3e-6
meas tran vsample find v(vout) at=$&sample_at
if abs(vsample - 0.9) gt 0.1
  echo "powerdown: the burst did not convert"
  quit 1
end
let from = 6.75*66.6667e-6 + 100e-6
let to = from + 2*66.6667e-6
meas tran iavdd avg i(Vavdd) from=$&from to=$&to
let current = -iavdd*1e9
echo "iavdd_na = $&current"
* the macro's dvdd alone, the sequencer's drivers are on Vdvdd_sequencer
meas tran idvdd avg i(Vdvdd) from=$&from to=$&to
let digital = -idvdd*1e9
echo "idvdd_na = $&digital"

* check that neither supply takes current back, which only a swapped sign or a driven pin can give
if current lt -1 | digital lt -1
  echo "powerdown: a supply takes current back in power-down"
  quit 1
end
.endc
.end
