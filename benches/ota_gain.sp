* ROMSI OTA DC gain over the output range

* include
.include $ROOT/cells/romsi_ota.spice

* sources
Vavdd avdd 0 {vdd}
Venable enable_source 0 {dvdd}
Renable enable_source en 2k
Vreference reference_source 0 0.9
Rreference reference_source inp 1k
Creference inp 0 1n

* bias sink, an nfet mirror standing in for the bias block
Ibias avdd bias_diode 250n
XMbias_diode bias_diode bias_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbias_sink ib bias_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* device under test
Xota avdd 0 inp inn out ib en romsi_ota
Cbuffer out 0 50f

* output level
* The divider holds out at 1.8 V - level at DC, and the chokes hide it at the 0.1 Hz test frequency.
Lfeedback out out_dc 1e15
Rtop out_dc inn_dc 1g
Rbottom inn_dc level 1g
Vlevel level 0 0.9
Linput inn_dc inn 1e15
Cinput inn stimulus 1
Vstimulus stimulus 0 dc 0 ac 1

* saves
.save v(out)

* control
.control
set levels = ( 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.26 )
let failed = 0
let shift = 0
op
let shift = v(out) - 0.9
destroy all
let a0_min_db = 1e3
let a0_mid_db = 0
foreach target $levels
  let setting = 1.8 - $target + shift
  alter vlevel dc = setting
  let gain = -1
  let level = -1
  op
  let level = v(out)
  destroy all
  ac dec 1 0.1 1
  let gain = vdb(out)[0]
  destroy all
  if gain < 0 | abs(level - $target) > 0.02
    echo "level $target failed: out = $&level, gain = $&gain dB"
    let failed = failed + 1
  else
    echo "out $&level V, a0 $&gain dB"
    if gain < a0_min_db
      let a0_min_db = gain
    end
    if $target = 0.9
      let a0_mid_db = gain
    end
  end
end
if failed = 0
  echo "a0_mid_db = $&a0_mid_db"
  echo "a0_min_db = $&a0_min_db"
end
.endc

.end
