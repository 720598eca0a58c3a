* ROMSI buffer step settling

* include
.include $ROOT/cells/romsi_bias.spice
.include $ROOT/cells/romsi_buffer.spice

* supplies
Vavdd avdd 0 {vdd}

* enable
Ven en_source 0 {dvdd}
Ren en_source en 2k

* input steps of 0.45 V about vref, up at 5 us and down at 35 us
* The step comes from the source directly, since the 1 nF input filter of the other benches would
* hide the buffer's own settling.
Vinput in 0 pwl(0 0.675 5u 0.675 5.01u 1.125 35u 1.125 35.01u 0.675)

* bias
xbias avdd 0 en ib_ota ib_buf romsi_bias
xload_ota ib_ota ib_ota avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* device under test, unity gain into the pin load
xbuffer avdd 0 in out ib_buf en romsi_buffer
Cload out 0 2p

.save out
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
tran 2n 65u 0 5n

* take each final value 30 us after its step, just before the next one
let band = 0.45 * 1e-4
meas tran final_rise find v(out) at=34.9u
meas tran final_fall find v(out) at=64.9u

* check that out follows the input, so that a dead or halved output cannot settle quickly
if abs(final_rise - 1.125) gt 0.01 | abs(final_fall - 0.675) gt 0.01
  echo "buffer_settle: out ends at $&final_rise and $&final_fall V, not within 10 mV of 1.125 and 0.675 V"
  quit 1
end
let error_rise = abs(v(out) - final_rise)
let error_fall = abs(v(out) - final_fall)

* preset, since a failed meas leaves a vector as it was
let last_rise = -1
let last_fall = -1
meas tran last_rise when error_rise=$&band fall=last from=5u to=34.9u
meas tran last_fall when error_fall=$&band fall=last from=35u to=64.9u
if last_rise lt 0 | last_fall lt 0
  echo "buffer_settle: the output never came within 0.01% of a step"
  quit 1
end
let rise_us = (last_rise - 5u) * 1e6
let fall_us = (last_fall - 35u) * 1e6
echo "rising step $&rise_us us, falling step $&fall_us us, final $&final_rise and $&final_fall V"
let settle_us = max(rise_us, fall_us)
echo "settle_us = $&settle_us"
.endc
.end
