* ROMSI resistive wake-up after a capacitive burst

* fixture
.include $ROOT/benches/romsi_converting.spice
.include $ROOT/benches/romsi_wire_loads.spice
.param csen=2p cp1=10p cp2=50p

* bench current reference and sensor
Iref avss vres DC 10u
Rsen vres avss 130k

* capacitive burst, power-down, resistive wake-up
* A three-cycle burst at Cref 80 (Vout 0.9 V at edge 4) ends with en dropped in phase 2. mode
* rises and Cref goes to code 0 one cycle later, while en is low, and en returns for twelve cycles
* from edge 7. Hold-off code 0 gives vres the shortest time to recover from the Cres kick.
.param drop={3.75*period} switch={4.75*period} wake={6.75*period}
Ven en_board 0 PWL(0 0 {0.75*period} 0 {0.75*period+20n} {dvdd} {drop} {dvdd} {drop+20n} 0
+ {wake} 0 {wake+20n} {dvdd})
Vmode mode_board 0 PWL(0 0 {switch} 0 {switch+20n} {dvdd})
Vcode code 0 PWL(0 {dvdd} {switch} {dvdd} {switch+20n} 0)
Rcode_cref6 code cref6 2k
Rcode_cref4 code cref4 2k
Vhold1 hold1_board 0 0
Vhold0 hold0_board 0 0
Vrst rst_board 0 PWL(0 0 {0.25*period} 0 {0.25*period+20n} {dvdd})

.save v(vout) v(valid)

.control
* open the fixture's ties on the moving pins
foreach tie rcref6 rcref4
  alter $tie = 1e15
end

tran 100n 1.2667m 0 1u

* sample Vout before each edge after the wake-up, and valid just after it
echo "# edge vout valid" > mode_change_samples.txt
let edge = 1
while edge < 13
  let when = (6 + edge)*66.6667e-6
  let before = when - 0.3e-6
  let after = when + 2e-6
  unlet vsample
  unlet vflag
  meas tran vsample find v(vout) at=$&before
  meas tran vflag find v(valid) at=$&after
  let flag = vflag gt 0.9
  echo "$&edge $&vsample $&flag" >> mode_change_samples.txt
  let edge = edge + 1
end

* show that the burst converted at code 80
let burst_at = 4*66.6667e-6 - 0.3e-6
meas tran vburst find v(vout) at=$&burst_at
echo "mode_change: burst sample $&vburst V"
if abs(vburst - 0.9) gt 0.15
  echo "mode_change: the capacitive burst is not converting"
  quit 1
end
.endc
.end
