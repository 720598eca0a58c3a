* ROMSI first sample after a code change

* fixture
.include $ROOT/benches/romsi_converting.spice
.include $ROOT/benches/romsi_wire_loads.spice
.param csen=2.8p cp1=10p cp2=50p

* move the codes through 2 kOhm with 20 ns edges
* The macro wakes at Cref 80 and Cf 15 (Vout 0.72 V), drops to Cref 160 and Cf 20 (1.106 V) in the
* phase 2 that ends at edge 7, and returns to 80 and 15 at 12.5 periods less 2 us. Units deselected
* in phase 2 are the hard case, because their bottom plates then move while their top plates are
* cut from N. The fixture's own ties on the moving pins are opened in the control section, because
* the fixture is shared with every other deck.
.param drop={6.75*period} restore={12.5*period-2u}
Vcode_new code_new 0 PWL(0 {dvdd} {drop} {dvdd} {drop+20n} 0 {restore} 0 {restore+20n} {dvdd})
Vcode_old code_old 0 PWL(0 0 {drop} 0 {drop+20n} {dvdd} {restore} {dvdd} {restore+20n} 0)
Rcode_cref7 code_old cref7 2k
Rcode_cref6 code_new cref6 2k
Rcode_cref5 code_old cref5 2k
Rcode_cref4 code_new cref4 2k
Rcode_cf4 code_old cf4 2k
Rcode_cf3 code_new cf3 2k
Rcode_cf1 code_new cf1 2k
Rcode_cf0 code_new cf0 2k

* hold-off code 2, reset released at once, enable before edge 1
Vhold1 hold1_board 0 {dvdd}
Vhold0 hold0_board 0 0
Vmode mode_board 0 0
Ven en_board 0 PWL(0 0 {0.75*period} 0 {0.75*period+20n} {dvdd})
Vrst rst_board 0 PWL(0 0 {0.25*period} 0 {0.25*period+20n} {dvdd})

.save v(vout) v(valid)

.control
* open the fixture's ties on the moving pins
foreach tie rcref7 rcref6 rcref5 rcref4 rcf4 rcf3 rcf1 rcf0
  alter $tie = 1e15
end

tran 100n 1.2m 0 1u

* sample the old code, the first conversion at the new code and a settled one four cycles later
let old_at = 12*66.6667e-6 - 0.3e-6
let first_at = 13*66.6667e-6 - 0.3e-6
let settled_at = 17*66.6667e-6 - 0.3e-6
meas tran vold find v(vout) at=$&old_at
meas tran vfirst find v(vout) at=$&first_at
meas tran vsettled find v(vout) at=$&settled_at
meas tran flag_first find v(valid) at=$&first_at
meas tran flag_settled find v(valid) at=$&settled_at
echo "code_change: old code $&vold V, first $&vfirst V, settled $&vsettled V"

* fail a macro that does not convert or a code that did not move
* Ideal Vout is 0.72 V at the new code and 1.106 V at the old one. A sample more than 25% of the
* 0.6 V span away from its ideal value means that the macro is not converting at that code.
if flag_first lt 0.9 | flag_settled lt 0.9
  echo "code_change: valid is low at a sample"
  quit 1
end
if abs(vsettled - 0.72) gt 0.15
  echo "code_change: the settled Vout $&vsettled V is not converting"
  quit 1
end
if abs(vold - 1.106) gt 0.15
  echo "code_change: Vout $&vold V at the old code, the code did not move"
  quit 1
end

let error = abs(vfirst - vsettled)/0.6*100
echo "error_pct = $&error"
.endc
.end
