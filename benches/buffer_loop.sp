* ROMSI buffer loop gain

* include
* A configuration that supplies romsi_bias itself drops this copy of it.
.include $ROOT/cells/romsi_bias.spice

* supplies
Vavdd avdd 0 {vdd}

* enable and input common mode
.param common_mode=0.9
Ven en_source 0 {dvdd}
Ren en_source en 2k
Vinput input_source 0 {common_mode}
Rinput input_source in 1k
Cinput in 0 1n

* bias
xbias avdd 0 en ib_ota ib_buf romsi_bias
xload_ota ib_ota ib_ota avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* device under test
xbuffer avdd 0 in out ib_buf en romsi_buffer
Cload out 0 2p

* loop-gain probe
* Tian probe across the feedback resistor inside the buffer. The 0 V source shorts that resistor,
* whose current then circulates in the probe alone, so the node voltages are those of a clean break.
Vprobe xbuffer.feedback out dc 0 ac 0
Iprobe 0 xbuffer.feedback dc 0 ac 0

* saves
.save out xbuffer.feedback xbuffer.tail xbuffer.mirror i(Vprobe)

* control
.control
let pm_worst = 1e3
let ugf_worst = 0
let missed = 0
foreach level 0.45 0.9 1.26
  alterparam common_mode = $level
  reset

  * report the pair's headroom
  op
  let tail_v = v(xbuffer.tail)
  let pair_vds = v(xbuffer.mirror) - v(xbuffer.tail)
  echo "common mode $level V: tail $&tail_v V, xinput_minus drain-source $&pair_vds V"

  * voltage injection
  alter Vprobe acmag = 1
  alter Iprobe acmag = 0
  ac dec 40 1k 100meg
  set voltage_run = $curplot

  * current injection
  alter Vprobe acmag = 0
  alter Iprobe acmag = 1
  ac dec 40 1k 100meg

  let ratio_voltage = -{$voltage_run}.v(out) / {$voltage_run}.v(xbuffer.feedback)
  let ratio_current = i(Vprobe) / (1 - i(Vprobe))
  let loop = (ratio_voltage * ratio_current - 1) / (ratio_voltage + ratio_current + 2)
  let loop_db = vdb(loop)
  let loop_phase = 180 + cph(loop) * 180 / pi

  * preset, since a failed meas leaves a vector as it was
  let ugf = -1
  let pm = -1
  meas ac ugf when loop_db=0 fall=1
  meas ac pm find loop_phase when loop_db=0 fall=1
  if ugf lt 0
    echo "buffer loop gain never crossed 0 dB at common mode $level V"
    let missed = 1
  end
  let loop_low_db = loop_db[0]
  echo "common mode $level V: unity gain $&ugf Hz, phase margin $&pm deg, loop gain at 1 kHz $&loop_low_db dB"
  let pm_worst = min(pm_worst, pm)
  if ugf gt ugf_worst
    let ugf_worst = ugf
  end
end

* print no figure when any common mode gave none
if missed = 0
  let ugf_khz = ugf_worst / 1e3
  echo "ugf_khz = $&ugf_khz"
  echo "pm_deg = $&pm_worst"
end
.endc

.end
