* ROMSI wake-up from power-down

* fixture
.include $ROOT/benches/romsi_converting.spice
.include $ROOT/benches/romsi_wire_loads.spice
.param csen=0.7p cp1=10p cp2=50p

* code 0 from edge 1 to 21, code 3 after
* Each code gets a three-cycle burst, en dropped in phase 2, three cycles of power-down and then
* fourteen cycles of enable, whose first edge is edge 7 (code 0) or edge 30 (code 3).
Vhold1 hold1_board 0 PWL(0 0 {21.25*period} 0 {21.25*period+20n} {dvdd})
Vhold0 hold0_board 0 PWL(0 0 {21.25*period} 0 {21.25*period+20n} {dvdd})
Vmode mode_board 0 0
Ven en_board 0 PWL(0 0
+ {0.75*period} 0 {0.75*period+20n} {dvdd} {3.75*period} {dvdd} {3.75*period+20n} 0
+ {6.75*period} 0 {6.75*period+20n} {dvdd} {20.75*period} {dvdd} {20.75*period+20n} 0
+ {23.75*period} 0 {23.75*period+20n} {dvdd} {26.75*period} {dvdd} {26.75*period+20n} 0
+ {29.75*period} 0 {29.75*period+20n} {dvdd})
Vrst rst_board 0 PWL(0 0 {0.25*period} 0 {0.25*period+20n} {dvdd})

.save v(vout) v(valid)

.control
tran 100n 2.8734m 0 1u
foreach base 6 29
  echo "# edge vout valid" > wake_$base
  let edge = 1
  while edge < 15
    let when = ($base + edge)*66.6667e-6
    let before = when - 0.3e-6
    let after = when + 2e-6
    unlet vsample
    unlet vflag
    meas tran vsample find v(vout) at=$&before
    meas tran vflag find v(valid) at=$&after
    let flag = vflag gt 0.9
    echo "$&edge $&vsample $&flag" >> wake_$base
    let edge = edge + 1
  end
end
.endc
.end
