* ROMSI bias start-up

* supplies
* Each case has its own avdd so that the two start-ups run side by side in one transient.
Vavdd_enable avdd_enable 0 {vdd}
Vavdd_ramp avdd_ramp 0 PWL(0 0 10u 0 20u {vdd})
Vload_enable load_enable 0 {vdd}
Vload_ramp load_ramp 0 PWL(0 0 10u 0 20u {vdd})

* enable inputs
Ven_step en_step_source 0 PWL(0 0 10u 0 10.02u {dvdd})
Ren_step en_step_source en_step 2k
Ven_high en_high_source 0 {dvdd}
Ren_high en_high_source en_high 2k

* device under test, en rising
xbias_enable avdd_enable 0 en_step ib_ota_enable ib_buf_enable romsi_bias

* device under test, avdd ramp
xbias_ramp avdd_ramp 0 en_high ib_ota_ramp ib_buf_ramp romsi_bias

* loads
* A diode-connected pfet at avdd on each pin, as the OTA and the buffer take the current.
xload_ota_enable ib_ota_enable ib_ota_enable load_enable load_enable sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_buf_enable ib_buf_enable ib_buf_enable avdd_enable avdd_enable sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_ota_ramp ib_ota_ramp ib_ota_ramp load_ramp load_ramp sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_buf_ramp ib_buf_ramp ib_buf_ramp avdd_ramp avdd_ramp sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* saves
.save i(Vload_enable) i(Vload_ramp)

* control
* Gear integration: the trapezoidal rule rings in the current of a source that drives a
* capacitive node, and the ringing crosses the 90% level early.
.control
option method=gear
tran 50n 250u

let iota_enable = -i(Vload_enable)
let iota_ramp = -i(Vload_ramp)
meas tran final_enable avg iota_enable from=230u to=250u
meas tran final_ramp avg iota_ramp from=230u to=250u
let final_min = min(final_enable, final_ramp)

* Both times count from 10 us, the en edge in one case and the start of the avdd ramp in the other.
* preset the crossings, since a failed meas leaves a vector as it was
let cross_enable = -1
let cross_ramp = -1
let level_enable = 0.9 * final_enable
let level_ramp = 0.9 * final_ramp
meas tran cross_enable when iota_enable=level_enable rise=1 from=10u
meas tran cross_ramp when iota_ramp=level_ramp rise=1 from=10u
let worst = max(cross_enable - 10u, cross_ramp - 10u)

let final_na = final_min * 1e9
echo "final_na = $&final_na"
if final_min < 125n
  echo "start-up failed: final bias current below 125 nA"
  echo "time_us = 1e4"
else
  if min(cross_enable, cross_ramp) < 0
    echo "start-up failed: the current never reached 90% of its final value"
    echo "time_us = 1e4"
  else
    let time_us = worst * 1e6
    echo "time_us = $&time_us"
  end
end
.endc

.end
