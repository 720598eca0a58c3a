* ROMSI transfer over the Csen sweep

* fixture
.include $ROOT/benches/romsi_converting.spice
.include $ROOT/benches/romsi_wire_loads.spice
.include $ROOT/benches/transfer_sweep.spice
.end
