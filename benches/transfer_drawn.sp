* ROMSI transfer on the drawn macro

* fixture
* The extraction of the whole macro holds the wiring between its blocks, so the wire loads that
* the other transfer deck adds are left out here.
.include $ROOT/benches/romsi_converting.spice
.include $ROOT/benches/transfer_sweep.spice
.end
