* ROMSI OTA loop gain in both phases

* include
.include $ROOT/cells/romsi_bias.spice
.include $ROOT/cells/romsi_core.spice
.include $ROOT/cells/romsi_cref_bank.spice
.include $ROOT/cells/romsi_cf_bank.spice
.include $ROOT/cells/romsi_buffer.spice

* sources
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vreference reference_source 0 0.9
Rreference reference_source vref 1k
Creference vref 0 1n
Vexcitation excitation_source 0 0.9
Rexcitation excitation_source vexc 1k
Cexcitation vexc 0 1n
Venable enable_source 0 {dvdd}
Renable enable_source bias_en 2k

* phase levels, held for each analysis
Vclk1 clk1 0 {dvdd}
Vclk1_b clk1_b 0 0
Vclk1a clk1a 0 {dvdd}
Vclk1a_b clk1a_b 0 0
Vclk2 clk2 0 0
Vclk2_b clk2_b 0 {dvdd}

* bank codes, Cref 80 and Cf 15
Vhigh code_high 0 {dvdd}
Rcref7 cref7 0 2k
Rcref6 cref6 code_high 2k
Rcref5 cref5 0 2k
Rcref4 cref4 code_high 2k
Rcref3 cref3 0 2k
Rcref2 cref2 0 2k
Rcref1 cref1 0 2k
Rcref0 cref0 0 2k
Rcf4 cf4 0 2k
Rcf3 cf3 code_high 2k
Rcf2 cf2 code_high 2k
Rcf1 cf1 code_high 2k
Rcf0 cf0 code_high 2k

* bias
Xbias avdd 0 bias_en ib_ota ib_buf romsi_bias

* device under test
* The probe sits between the core's two loop ports, the OTA output (out_ota) and the far side of
* Sfb (out), so that both phase loops cross it and the core is measured as drawn.
* In the capacitive mode the excitation phases are clk2, clk2_b and clk1.
Xcore avdd 0 vref vexc n out_ota out padtop ib_ota bias_en clk1 clk1_b clk1a clk1a_b clk2 clk2_b clk1
+ romsi_core

* loop probe, voltage and current injection at the OTA output
Vprobe out out_ota dc 0 ac 0
Iprobe 0 out_ota dc 0 ac 0

* operating point of the phase-2 loop, whose input island has no DC path
* 1 GOhm against 8 pF puts its corner near 20 Hz, far below the crossover. The core's g is
* labelled in its layout, so the extracted netlist keeps the name.
Rdc out xcore.g 1g

* banks, buffer and wire loads of the macro
Xcref avdd 0 dvdd 0 n vexc vref clk1 clk1_b clk2 clk2_b
+ cref7 cref6 cref5 cref4 cref3 cref2 cref1 cref0 romsi_cref_bank
Xcf avdd 0 dvdd 0 n out vref clk1 clk1_b clk2 clk2_b cf4 cf3 cf2 cf1 cf0 romsi_cf_bank
Xbuffer avdd 0 out vout ib_buf bias_en romsi_buffer
Cload vout 0 2p
Cw_padbot n 0 40f
Cw_macro_out out 0 30f

* sensor and pads
Csen padtop n 2p
Rgs padtop n 100meg
Cp1 n 0 0
Cp2 padtop 0 50p

* saves
.save v(out) v(out_ota) i(vprobe) v(dvdd)

* control
.control
let worst = 1e3
let failed = 0
let high = 0
op
let high = v(dvdd)
destroy all
foreach phase 1 1a 2
  if $phase = 1
    alter vclk1 dc = high
    alter vclk1_b dc = 0
    alter vclk1a dc = high
    alter vclk1a_b dc = 0
    alter vclk2 dc = 0
    alter vclk2_b dc = high
  end
  if $phase = 1a
    alter vclk1a dc = 0
    alter vclk1a_b dc = high
  end
  if $phase = 2
    alter vclk1 dc = 0
    alter vclk1_b dc = high
    alter vclk2 dc = high
    alter vclk2_b dc = 0
  end
  foreach cp1 0 10p
    alter cp1 = $cp1

    * check that the loop is closed at DC
    * A phase-2 loop whose Rdc misses g (a net renamed in the extraction) leaves the OTA at a rail,
    * where the loop gain would still show a crossover.
    let level = -1
    op
    let level = v(out)
    destroy all
    if abs(level - 0.9) > 0.1
      echo "phase $phase cp1 $cp1: OTA output at $&level V, the loop is not closed at DC"
      let failed = failed + 1
    end

    destroy all
    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 20 10 100meg
    set voltage_plot = $curplot
    let tv = -v(out_ota)/v(out)
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 20 10 100meg
    let injected = mag(v(out)[0] - v(out_ota)[0])
    let iv = i(vprobe)
    let ti = -(1 + iv)/iv
    let tv = {$voltage_plot}.tv
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    let crossing = 1e12
    let phase_deg = 1e12
    meas ac crossing when loop_db=0 fall=1
    meas ac phase_deg find loop_deg when loop_db=0 fall=1
    if crossing > 1e11 | phase_deg > 1e11 | injected > 0.5
      echo "phase $phase cp1 $cp1: no crossover found"
      let failed = failed + 1
    else
      let margin = 180 + phase_deg
      echo "phase $phase cp1 $cp1: crossover $&crossing Hz, margin $&margin degrees"
      if margin < worst
        let worst = margin
      end
    end
  end
end
if failed = 0
  echo "pm_deg = $&worst"
end
.endc

.end
