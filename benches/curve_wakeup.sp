* ROMSI wake-up curve for the datasheet

* fixture
.include $ROOT/benches/romsi_converting.spice
.include $ROOT/benches/romsi_wire_loads.spice
.param csen=0.7p cp1=10p cp2=50p

* hold-off code 2, reset released at once, enable in phase 2 before edge 3
* Edge 3 samples en high and counts as the first edge of the wake-up, so the first valid sample
* falls on edge 8 from time zero, which is edge 6 of the wake-up.
Vhold1 hold1_board 0 {dvdd}
Vhold0 hold0_board 0 0
Vmode mode_board 0 0
Ven en_board 0 PWL(0 0 {2.75*period} 0 {2.75*period+20n} {dvdd})
Vrst rst_board 0 PWL(0 0 {0.25*period} 0 {0.25*period+20n} {dvdd})

* use gear integration
* The trapezoidal rule rings in the current of a source that drives capacitance, which the plot
* would show as noise of tens of uA on i(Vavdd).
.options method=gear

.save v(vout) v(valid) v(en) i(Vavdd)

.control
tran 100n 816.7u 0 1u

* find the first valid sample
let flag_at = -1
meas tran flag_at when v(valid)=0.9 rise=1
if flag_at lt 0
  echo "curve_wakeup: valid never rose"
  quit 1
end
let period = 66.6667e-6
let first_edge = floor(flag_at/period)
let flag_edge = first_edge - 2
if first_edge gt 10
  echo "curve_wakeup: fewer than two samples after the first valid one"
  quit 1
end

* sample the first and the last valid output
let first_at = first_edge*period - 0.3e-6
let last_at = 12*period - 0.3e-6
meas tran first_vout find v(vout) at=$&first_at
meas tran last_vout find v(vout) at=$&last_at
let first_error = abs(first_vout - last_vout)/0.6*100

* average the avdd current in power-down and while converting
let down_from = period
let down_to = 2.5*period
let active_from = first_edge*period
let active_to = active_from + 2*period
meas tran down_current avg i(Vavdd) from=$&down_from to=$&down_to
meas tran active_current avg i(Vavdd) from=$&active_from to=$&active_to
let down_na = -down_current*1e9
let active_ua = -active_current*1e6

echo "flag_edge = $&flag_edge"
echo "first_vout = $&first_vout"
echo "last_vout = $&last_vout"
echo "first_error_pct = $&first_error"
echo "iavdd_powerdown_na = $&down_na"
echo "iavdd_active_ua = $&active_ua"

* write the waveforms with one time column and a header
set wr_singlescale
set wr_vecnames
wrdata curve_wakeup.txt v(vout) v(valid) v(en) i(Vavdd)
.endc
.end
