* ROMSI buffer input capacitance

* include
* A configuration that supplies romsi_bias or romsi_buffer itself drops its copy here.
.include $ROOT/cells/romsi_bias.spice
.include $ROOT/cells/romsi_buffer.spice

* supplies
Vavdd avdd 0 {vdd}

* enable and input
* The 0 V source carries the buffer's input current alone, so the source resistor and its
* capacitor drop out of the admittance.
Ven en_source 0 {dvdd}
Ren en_source en 2k
Vinput input_source 0 dc 0.9 ac 1
Rinput input_source source 1k
Cinput source 0 1n
Vsense source in dc 0 ac 0

* bias
xbias avdd 0 en ib_ota ib_buf romsi_bias
xload_ota ib_ota ib_ota avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* device under test, unity gain into the pin load
xbuffer avdd 0 in out ib_buf en romsi_buffer
Cload out 0 2p

.save in out i(Vsense) i(Vavdd)

.control
* check the operating point, so that a dead buffer cannot read as a light load
op
let supply_ua = -i(vavdd) * 1e6
let out_v = v(out)
echo "operating point: out $&out_v V, avdd current $&supply_ua uA"
if abs(v(out) - 0.9) gt 0.05 | supply_ua lt 2
  echo "buffer_input: the buffer is not biased"
  quit 1
end

* take the capacitance from the imaginary part of the pin admittance
ac dec 20 10k 100k
let admittance = i(vsense) / v(in)
let cin = imag(admittance) / (2 * pi * frequency)
let cin_low_pf = cin[0] * 1e12
let cin_high_pf = cin[length(cin) - 1] * 1e12
let conductance_ns = real(admittance[0]) * 1e9
echo "input capacitance $&cin_low_pf pF at 10 kHz, $&cin_high_pf pF at 100 kHz, conductance $&conductance_ns nS at 10 kHz"
if cin_low_pf le 0
  echo "buffer_input: the input admittance is not capacitive"
  quit 1
end
let cin_pf = vecmax(cin) * 1e12
echo "cin_pf = $&cin_pf"
.endc
.end
