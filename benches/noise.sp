* ROMSI input-referred noise estimate

* fixture, phases held by a static clock
.include $ROOT/benches/romsi_testbench.spice
.include $ROOT/benches/romsi_wire_loads.spice
.param csen=2p cp1=10p cp2=50p
Vclk clk_board 0 {dvdd}
Vbias bias_board 0 {dvdd}
Rbias bias_board bias_en 2k
Vrun run_board 0 {dvdd}
Rrun run_board run 2k
Vmode mode_board 0 0
Rmode mode_board mode_held 2k
.csparam supply = {dvdd}

* Each phase first checks its operating point, so that a dead bias cannot read as low noise.

* DC paths for phase 2 only
* In phase 2 nodes g and padbot have no DC path, so the operating point would rail the OTA. Two
* 1 GH inductors close the loop at DC and are open above a few hertz, where the CDS weight that the
* estimate applies is already below 1e-6.
Lg xmacro.xcore.g xmacro.out 1G
Ln padbot vref 1G

.options sparse

.control
foreach load 10p 0
  alterparam cp1 = $load
  reset
  alter vclk dc = $&supply
  op
  if abs(v(xmacro.out) - 0.9) gt 0.1 | abs(i(vavdd)) lt 2e-6
    echo "noise: the macro is not biased in phase 1"
    quit 1
  end
  noise v(xmacro.xcore.g, padbot) vvexc dec 10 10 1g
  setplot previous
  wrdata noise_phase1_$load onoise_spectrum
  setplot const
  alter vclk dc = 0
  op
  if abs(v(vout) - 0.9) gt 0.1 | abs(i(vavdd)) lt 2e-6
    echo "noise: the macro is not biased in phase 2"
    quit 1
  end
  noise v(vout) vvexc dec 10 10 1g
  setplot previous
  wrdata noise_phase2_$load onoise_spectrum
  setplot const
end
.endc
.end
