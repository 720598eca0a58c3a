Crossing runs
=============

The specification's ranges allow corners beyond the three that signoff runs, and the shortest bench
of each block is run once at three such crossings, outside CI. The crossing corners are kept in
``benches/crossing_corners.toml``, which two configurations include. ``benches/crossings.toml``
adds them to the signoff configuration for the macro benches, and ``benches/crossings_blocks.toml``
adds them to ``benches/blocks.toml`` for the clock generator and OTA gain benches, so both always
run the same corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Res and cap
   * - slow_lowcap
     - ss
     - 1.7 V
     - 0 C
     - low
   * - fast_highcap
     - ff
     - 1.9 V
     - 70 C
     - high
   * - fast_lowsupply
     - ff
     - 1.7 V
     - 70 C
     - low

Runs with the repaired banks
----------------------------

These figures are from the schematic of the core with the repaired banks, in which every
deselected unit of both banks has its top plate tied to vref, and with the estimated wire loads
already removed from the core and OTA schematics. You can repeat them with::

    signoff sim benches/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH_CORNER
    signoff sim benches/crossings.toml offset --corner CORNER --samples 0 --out build/crossings/offset_CORNER
    signoff sim benches/crossings_blocks.toml BLOCK --corner CORNER --out build/crossings/BLOCK_CORNER

with BENCH one of parasitics, power and code_change, and BLOCK one of clkgen and ota_gain.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_lowcap
     - fast_highcap
     - fast_lowsupply
   * - parasitics.shift_pct
     - 0.2
     - 0.105
     - 0.105
     - 0.088
   * - offset.offset_mv, nominal sample
     - -6 to 6, at tt only
     - -79.2
     - 70.7
     - -79.2
   * - power.active_uw
     - 22
     - 13.68
     - 14.20
     - 16.00
   * - code_change.error_pct
     - 0.1
     - 0.0045
     - 0.00015
     - 0.00005
   * - clkgen.gap12_ns
     - 50 to 200
     - 128.0
     - 88.8
     - 110.5
   * - clkgen.gap21_ns
     - 50 to 200
     - 128.1
     - 88.8
     - 110.3
   * - clkgen.lead_ns
     - 20 to 200
     - 112.1
     - 78.1
     - 97.6
   * - clkgen.clk1_rise_ns
     - 20
     - 5.53
     - 3.67
     - 4.20
   * - clkgen.clk1_fall_ns
     - 20
     - 2.59
     - 2.00
     - 2.24
   * - clkgen.clk2_rise_ns
     - 20
     - 5.39
     - 3.59
     - 4.33
   * - clkgen.clk2_fall_ns
     - 20
     - 2.56
     - 2.06
     - 2.24
   * - clkgen.power_uw
     - 1
     - 0.125
     - 0.167
     - 0.129
   * - ota_gain.a0_mid_db
     - 80 or more
     - 83.7
     - 75.5, missed
     - 80.6
   * - ota_gain.a0_min_db
     - 70 or more
     - 79.6
     - 68.6, missed
     - 76.2

The OTA misses both of its gain limits at ff, 1.9 V and 70 C with high res and cap. The gain is
75.5 dB with the output at 0.9 V and falls to 71.2 dB at 0.5 V and 68.6 dB at 0.45 V, while the
three signoff corners give 81.6 dB or more at 0.9 V. The high-res corner raises the drop across the
sink degeneration resistors by about 45 mV, while the cascode gate stack that sets the sinks'
drain voltage holds no resistor and does not follow. The sinks are then left with 92 mV across
them against 138 mV at the fast corner, close to the edge of saturation, and their output
resistance falls. Over the output range that the macro reaches at this crossing (0.713 to 1.228 V
in the parasitics run) the gain stays at 74.5 dB or more, which still leaves a loop gain near
60 dB in phase 2. The circuit has not been changed for it, and the miss stands on the pending
list (``doc/failures/ota-gain-high-res.rst``).

The offset bench holds Csen at an ideal 2 pF against the Cref bank at code 80, whose MIM units
follow the cap corner, so at these crossings its figure is mostly the bank's corner shift and not
the offset of the OTA and buffer. The MIM corners alone move Vout by about -80 mV at low cap and
+70 mV at high cap. The offset limit applies at tt only, but note that each of these figures lies
far outside it.

Runs before the bank repair
---------------------------

These figures are from the schematic before the bank repair, with floating top plates on the
deselected bank units and the estimated wire loads still in the core. All but the buffer loop and
start-up figures come from the tree in which the OTA noise was lowered (commit 4791877). At that
time ``benches/crossings.toml`` repeated the benches of the signoff configuration, and the figures
were made by::

    signoff sim benches/crossings.toml transfer wake powerdown --corner CORNER
    signoff sim benches/crossings.toml noise ota_loop --corner CORNER
    signoff sim benches/crossings.toml buffer_loop startup --corner CORNER

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss, 1.7 V, 0 C, low res and cap
     - ff, 1.9 V, 70 C, high res and cap
     - ff, 1.7 V, 70 C, low res and cap
   * - transfer.inl_pct
     - 0.25
     - 0.0037
     - 0.0095
     - 0.0070
   * - transfer.gain_error_pct
     - -20 to 20
     - 14.0
     - -12.2
     - 14.0
   * - wake.first_error_pct
     - 0.1
     - 0.0017
     - 0
     - 0
   * - wake.flag_clock
     - 8
     - 7
     - 7
     - 7
   * - powerdown.iavdd_na
     - 200
     - 0.36
     - 0.95
     - 0.70
   * - noise.cin_rms_ff
     - 2
     - 1.43
     - 1.47
     - 1.63
   * - ota_loop.pm_deg
     - 60
     - 83.6
     - 86.8
     - 85.8
   * - buffer_loop.pm_deg
     - 60
     - 63.7
     - 84.3
     - 70.6
   * - startup.time_us
     - 100
     - 10.7
     - 8.5
     - 9.3

The buffer loop and start-up benches contain no OTA, so their figures, taken before the OTA's
noise was lowered, still stand. The stretch figure, span over noise at Cp1 = 0, was 67.4, 67.2 and 66.6 dB, short of
70 dB. These benches have not been run at the crossings with the repaired banks.
