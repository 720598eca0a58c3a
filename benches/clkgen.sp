* ROMSI clock generator bench

* sources
.param period = 66.667u
vdvdd dvdd 0 {dvdd}
vclk clk_source 0 pulse({dvdd} 0 {period/2} 20n 20n {period/2 - 20n} {period})
rclk clk_source clk 2k
vrun run_source 0 {dvdd}
rrun run_source run 2k
vmode mode_source 0 0
rmode mode_source mode 2k

* device under test
xgen dvdd 0 clk run mode clk1 clk1_b clk1a clk1a_b clk2 clk2_b excite excite_b ground romsi_clkgen

* switch gate loads
cclk1 clk1 0 0.5p
cclk1_b clk1_b 0 0.5p
cclk2 clk2 0 0.5p
cclk2_b clk2_b 0 0.5p
cclk1a clk1a 0 0.1p
cclk1a_b clk1a_b 0 0.1p
cexcite excite 0 50f
cexcite_b excite_b 0 20f
cground ground 0 20f

* saves
.save v(dvdd) i(vdvdd) v(clk1) v(clk2) v(clk1a) v(excite) v(ground)

.control
tran 1n 170u

* take the second cycle, and average power over exactly one period around it
* Send the raw measures to /dev/null so that only the figures below are printed.
let supply = v(dvdd)[0]
let half = supply/2
let low = supply/10
let high = supply*0.9
meas tran clk1a_fall when v(clk1a)=$&half fall=2 > /dev/null
meas tran clk1_fall when v(clk1)=$&half fall=2 > /dev/null
meas tran clk2_rise when v(clk2)=$&half rise=2 > /dev/null
meas tran clk2_fall when v(clk2)=$&half fall=2 > /dev/null
meas tran clk1_rise when v(clk1)=$&half rise=2 > /dev/null
meas tran clk1_rise_time trig v(clk1) val=$&low rise=2 targ v(clk1) val=$&high rise=2 > /dev/null
meas tran clk1_fall_time trig v(clk1) val=$&high fall=2 targ v(clk1) val=$&low fall=2 > /dev/null
meas tran clk2_rise_time trig v(clk2) val=$&low rise=2 targ v(clk2) val=$&high rise=2 > /dev/null
meas tran clk2_fall_time trig v(clk2) val=$&high fall=2 targ v(clk2) val=$&low fall=2 > /dev/null
meas tran supply_current avg i(vdvdd) from=95u to=161.667u > /dev/null
meas tran ground_fall when v(ground)=$&half fall=2 > /dev/null
meas tran excite_rise when v(excite)=$&half rise=2 > /dev/null

* convert to the printed units
let gap12_ns = (clk2_rise - clk1_fall)*1e9
let gap21_ns = (clk1_rise - clk2_fall)*1e9
let lead_ns = (clk1_fall - clk1a_fall)*1e9
let clk1_rise_ns = clk1_rise_time*1e9
let clk1_fall_ns = clk1_fall_time*1e9
let clk2_rise_ns = clk2_rise_time*1e9
let clk2_fall_ns = clk2_fall_time*1e9
let power_uw = -supply_current*supply*1e6
let excite_gap_ns = (excite_rise - ground_fall)*1e9

* print every figure, or an error where a measure failed
foreach name gap12_ns gap21_ns lead_ns clk1_rise_ns clk1_fall_ns clk2_rise_ns clk2_fall_ns power_uw
+ excite_gap_ns
  let value = -1e30
  let value = $name
  if value > -1e29
    echo "$name = $&value"
  else
    echo "error: $name was not measured"
  end
end

* hold the excitation phases with mode high
* ground must stay low and excite high through both phases, so padtop stays at vexc. The run
* starts a new plot, so its figures are printed from it.
alter vmode dc = $&supply
tran 1n 170u
let ground_level = abs(v(ground))
meas tran mode_ground_v max ground_level from=95u to=161.667u > /dev/null
meas tran mode_excite_v min v(excite) from=95u to=161.667u > /dev/null
foreach name mode_ground_v mode_excite_v
  let value = -1e30
  let value = $name
  if value > -1e29
    echo "$name = $&value"
  else
    echo "error: $name was not measured"
  end
end
.endc
.end
