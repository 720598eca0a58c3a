* ROMSI enable input capacitance

* include
.include $ROOT/cells/romsi_bias.spice
.include $ROOT/cells/romsi_buffer.spice
.include $ROOT/cells/romsi_ota.spice

* supplies
Vavdd avdd 0 {vdd}

* enable of each block
* Each en pin has its own 0 V source, so the current of one block's pin is read alone.
Ven_source en_source 0 dc {dvdd} ac 0
Vbias_sense en_source en_bias dc 0 ac 0
Vbuffer_sense en_source en_buffer dc 0 ac 0
Vota_sense en_source en_ota dc 0 ac 0

* blocks as the macro joins them
xbias avdd 0 en_bias ib_ota ib_buf romsi_bias
xbuffer avdd 0 out out_buffer ib_buf en_buffer romsi_buffer
Cload out_buffer 0 2p
xota avdd 0 reference out out ib_ota en_ota romsi_ota
Vreference reference 0 0.9

.save i(Vbias_sense) i(Vbuffer_sense) i(Vota_sense) out

.control
* active, en at dvdd
op
let out_v = v(out)
echo "active: out $&out_v V"
if abs(out_v - 0.9) gt 0.05
  echo "enable_input: the OTA in unity gain does not hold out at 0.9 V"
  quit 1
end

* take each pin's capacitance from the imaginary part of its current
alter Ven_source acmag = 1
ac lin 1 100k 100k
let active_bias_ff = imag(i(Vbias_sense)) / (2 * pi * 100e3) * 1e15
let active_buffer_ff = imag(i(Vbuffer_sense)) / (2 * pi * 100e3) * 1e15
let active_ota_ff = imag(i(Vota_sense)) / (2 * pi * 100e3) * 1e15
let active_ff = active_bias_ff + active_buffer_ff + active_ota_ff
echo "active_bias_ff = $&active_bias_ff"
echo "active_buffer_ff = $&active_buffer_ff"
echo "active_ota_ff = $&active_ota_ff"
echo "active_ff = $&active_ff"
if active_ff le 0
  echo "enable_input: the enable pins are not capacitive"
  quit 1
end

* power-down, en at avss
alter Ven_source dc = 0
ac lin 1 100k 100k
let powerdown_ff = (imag(i(Vbias_sense)) + imag(i(Vbuffer_sense)) + imag(i(Vota_sense))) / (2 * pi * 100e3) * 1e15
echo "powerdown_ff = $&powerdown_ff"
if powerdown_ff le 0
  echo "enable_input: the enable pins are not capacitive"
  quit 1
end
.endc
.end
