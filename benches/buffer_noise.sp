* ROMSI buffer output noise

* include
.include $ROOT/cells/romsi_bias.spice
.include $ROOT/cells/romsi_buffer.spice

* supplies
Vavdd avdd 0 {vdd}

* enable and input
Ven en_source 0 {dvdd}
Ren en_source en 2k
Vinput input_source 0 dc 0.9 ac 1
Rinput input_source in 1k
Cinput in 0 1n

* bias
xbias avdd 0 en ib_ota ib_buf romsi_bias
xload_ota ib_ota ib_ota avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* device under test, unity gain into the pin load
xbuffer avdd 0 in out ib_buf en romsi_buffer
Cload out 0 2p

* The band and weight are those of the macro's noise estimate: 10 Hz to 1 GHz, with each cell's
* power weighted by 1 - cos(2 pi f Td) for the correlated double sampling at Td = 33.3 us.
.param cds_delay=33.3333e-6
.csparam delay = {cds_delay}

.control
* check the operating point, so that a dead bias cannot read as low noise
op
let supply_ua = -i(vavdd) * 1e6
let out_v = v(out)
echo "operating point: out $&out_v V, avdd current $&supply_ua uA"
if abs(v(out) - 0.9) gt 0.05 | supply_ua lt 2
  echo "buffer_noise: the buffer is not biased"
  quit 1
end

* integrate the output noise, with a summary of every device
noise v(out) vinput dec 20 10 1g 1
setplot noise1
let f = frequency
let d = onoise_spectrum
let cells = length(f) - 1
let f_low = f[0,cells-1]
let f_high = f[1,cells]
let d_low = d[0,cells-1]
let d_high = d[1,cells]
let power = (d_low^2 + d_high^2) / 2
let ripple = sin(2 * pi * f_high * const.delay) - sin(2 * pi * f_low * const.delay)
let weighted = mean(power * ((f_high - f_low) - ripple / (2 * pi * const.delay))) * cells
let buffer_noise_uv = sqrt(weighted) * 1e6

* list every device's share, unweighted
setplot noise2
let plain_uv = onoise_total * 1e6
echo "unweighted_uv = $&plain_uv"
print all
setplot noise1
echo "buffer_noise_uv = $&buffer_noise_uv"
.endc
.end
