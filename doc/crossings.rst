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

Results
-------

These figures are from the circuit in which the clock generator makes the excitation phases
(ground, excite and excite_b), the OTA's nfet cascode gate stack holds its res_high_po drop chain,
and romsi_cres sits on node N. Every macro bench that holds romsi_core simulates the core's layout,
extracted with capacitance only and matched to its schematic by netgen in the same run, together
with the schematics of the other blocks. The buffer_loop and startup benches hold no core, and the
clkgen and ota_gain benches simulate their block's schematic alone. You can repeat the figures
with::

    signoff sim benches/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH_CORNER
    signoff sim benches/crossings.toml offset --corner CORNER --samples 0 --out build/crossings/offset_CORNER
    signoff sim benches/crossings_blocks.toml BLOCK --corner CORNER --out build/crossings/BLOCK_CORNER

with BENCH one of transfer, parasitics, noise, wake, powerdown, power, ota_loop, buffer_loop,
startup, code_change, resistive and mode_change, and BLOCK one of clkgen and ota_gain. Every figure
meets its limit at all three crossings, apart from the offset and the active power, whose limits
apply at tt only (see below). The smallest margin is the buffer's phase margin at slow_lowcap,
64.4 degrees against 60.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_lowcap
     - fast_highcap
     - fast_lowsupply
   * - transfer.inl_pct
     - 0.25
     - 0.0069
     - 0.0077
     - 0.0076
   * - transfer.gain_error_pct
     - -20 to 20
     - 13.7
     - -12.3
     - 13.7
   * - parasitics.shift_pct
     - 0.2
     - 0.117
     - 0.121
     - 0.125
   * - offset.offset_mv, nominal sample
     - -6 to 6, at tt only
     - -78.7
     - 70.8
     - -78.8
   * - noise.cin_rms_ff
     - 2
     - 1.01
     - 1.05
     - 1.18
   * - noise.span_over_noise_db
     - 70 or more, stretch
     - 73.2
     - 72.7
     - 71.9
   * - wake.first_error_pct
     - 0.1
     - 0.0017
     - 0
     - 0.0017
   * - wake.flag_clock
     - 8
     - 7
     - 7
     - 7
   * - powerdown.iavdd_na
     - 200
     - 0.39
     - 1.00
     - 0.74
   * - power.active_uw
     - 22, at tt only
     - 19.30
     - 18.94
     - 22.00
   * - ota_loop.pm_deg
     - 60 or more
     - 83.3
     - 86.3
     - 85.1
   * - buffer_loop.pm_deg
     - 60 or more
     - 64.4
     - 83.5
     - 73.8
   * - startup.time_us
     - 100
     - 10.7
     - 8.5
     - 9.3
   * - code_change.error_pct
     - 0.1
     - 0.0038
     - 0.0006
     - 0.0019
   * - resistive.inl_pct
     - 0.25
     - 0.0082
     - 0.0063
     - 0.0065
   * - resistive.gain_error_pct
     - -20 to 20
     - -0.53
     - -0.60
     - -0.54
   * - resistive.recovery_error_pct
     - 1, at tt only
     - 0.42
     - 0.46
     - 0.43
   * - mode_change.first_error_pct
     - 0.1
     - 0.0017
     - 0
     - 0.0017

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_lowcap
     - fast_highcap
     - fast_lowsupply
   * - clkgen.gap12_ns
     - 50 to 200
     - 128.6
     - 89.3
     - 111.3
   * - clkgen.gap21_ns
     - 50 to 200
     - 128.4
     - 88.9
     - 110.8
   * - clkgen.lead_ns
     - 20 to 200
     - 112.7
     - 78.4
     - 97.6
   * - clkgen.clk1_rise_ns
     - 20
     - 5.53
     - 3.58
     - 4.29
   * - clkgen.clk1_fall_ns
     - 20
     - 2.51
     - 2.03
     - 2.27
   * - clkgen.clk2_rise_ns
     - 20
     - 5.43
     - 3.60
     - 4.20
   * - clkgen.clk2_fall_ns
     - 20
     - 2.61
     - 2.07
     - 2.19
   * - clkgen.power_uw
     - 1
     - 0.131
     - 0.175
     - 0.135
   * - clkgen.excite_gap_ns
     - 50 to 200
     - 129.0
     - 89.3
     - 111.7
   * - clkgen.mode_ground_v, mode high
     - 0.1
     - 0.0023
     - 0.0024
     - 0.0021
   * - clkgen.mode_excite_v, mode high
     - 1.5 or more
     - 1.7
     - 1.9
     - 1.7
   * - ota_gain.a0_mid_db
     - 80 or more
     - 84.1
     - 83.8
     - 82.2
   * - ota_gain.a0_min_db
     - 70 or more
     - 79.8
     - 73.6
     - 76.9

The stretch figure, span over noise at Cp1 = 0, stays between 71.9 and 73.2 dB at the crossings
since the buffer's noise redesign (``doc/buffer_noise.rst``). It gates nothing.

Buffer after the noise redesign
-------------------------------

The buffer_loop, noise and power rows above are from the redesigned buffer, run with
``signoff sim benches/crossings.toml BENCH --corner CORNER --out build/work/buffer/a2/BENCH_CORNER``.
The other rows are from the buffer before the redesign and have not been run again. The buffer
draws about 3 uA more than before, so the active power at fast_lowsupply (ff, 1.7 V, 70 C, low res,
where the bias current is highest) reaches 22.00 uW, against 16.09 uW before. The 22 uW limit
applies at tt, where the macro draws 18.57 uW.

At slow_lowcap an operating point of the buffer with its bias, in unity gain, gives these nodes.
They are the same within 0.1 mV as before the redesign, since every device of the first stage
scaled with its current.

.. list-table::
   :header-rows: 1

   * - Input
     - Tail
     - Drain-source voltage of xinput_minus
     - Loop gain at 1 kHz
     - Phase margin
   * - 0.45 V
     - 0.110 V
     - 0.808 V
     - 51.9 dB
     - 64.4 deg
   * - 0.9 V
     - 0.487 V
     - 0.427 V
     - 52.9 dB
     - 66.0 deg
   * - 1.26 V
     - 0.796 V
     - 0.117 V
     - 53.2 dB
     - 65.8 deg

OTA gain
--------

The OTA gain at fast_highcap missed both of its limits before the drop chain was added to the nfet
cascode gate stack, with 75.5 dB at 0.9 V and 68.6 dB at 0.45 V. With the chain it gives 83.8 and
73.6 dB. The lowest gain over the output range is still at out = 0.45 V, where the chain leaves the
nfet cascode about 0.11 V. ``doc/ota_gain.rst`` gives the gain at every corner, and
``doc/failures/ota-gain-high-res.rst`` the cause of the miss and its fix.

Clock generator with mode high
------------------------------

The clkgen bench runs a second transient with mode high and measures the highest level of ground
and the lowest of excite over one clock period. Through both phases ground stays within 2.5 mV of
dvss and excite at dvdd at every crossing, so padtop stays at vexc. The clkgen rows above, the three
excitation rows among them, come from
``signoff sim benches/crossings_blocks.toml clkgen --corner CORNER`` with the deck that holds both runs.

Resistive mode
--------------

The resistive bench at 15 kHz puts its end samples within 3 mV of their ideal 0.6 and 1.2 V at every
crossing (0.6025 to 1.1993 V), and its gain error stays between -0.60 and -0.53%. The mode-change
bench flags its first resistive sample at edge 4 (hold-off code 0) at every crossing, and the
capacitive burst ahead of it converts to 0.821 V at low cap and 0.971 V at high cap. The 1 kHz
resistive sweep up to 1.3 MOhm has not been run at the crossings.

Offset at the crossings
-----------------------

The offset bench holds Csen at an ideal 2 pF against the Cref bank at code 80, whose MIM units
follow the cap corner, so at these crossings its figure is mostly the bank's corner shift and not
the offset of the OTA and buffer. The MIM corners alone move Vout by about -80 mV at low cap and
+70 mV at high cap. The offset limit applies at tt only, but note that each of these figures lies
far outside it.

Drawn blocks on their extractions
---------------------------------

Once every leaf block was drawn, the shortest bench of each was run once on its extraction at the
three crossings, and the buffer's benches also at fast_cold (ff, 1.9 V, 0 C, low res and cap).
``benches/extra_corners.toml`` holds fast_cold and supply_split. ``benches/crossings.toml`` and
``benches/crossings_blocks.toml`` include it beside the crossing corners, and
``benches/crossings_buffer.toml`` adds both files of corners to ``signoff/romsi_buffer.toml``. Every figure below meets its row.

Buffer, from ``signoff sim benches/crossings_buffer.toml buffer_loop`` on the drawn buffer and
``signoff sim benches/crossings_blocks.toml buffer_noise buffer_settle`` on its schematic,
each with ``--corner slow_lowcap,fast_highcap,fast_lowsupply,fast_cold,supply_split``. The tail
voltage and the drain-source voltage of xinput_minus are the operating point at the input named.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_lowcap
     - fast_highcap
     - fast_lowsupply
     - fast_cold
     - supply_split
   * - buffer_stability, deg (at least 60)
     - 75.2
     - 89.4
     - 83.0
     - 76.4
     - 83.7
   * - unity gain at 0.45 V, kHz
     - 359
     - 225
     - 358
     - 348
     - 368
   * - tail at 0.45 V, V
     - 0.102
     - 0.226
     - 0.214
     - 0.145
     - 0.216
   * - xinput_minus drain-source at 1.26 V, V
     - 0.122
     - 0.392
     - 0.193
     - 0.308
     - 0.389
   * - loop gain at 1 kHz and 1.26 V, dB
     - 52.5
     - 47.9
     - 51.9
     - 52.4
     - 52.2
   * - buffer_noise, uV rms (at most 90)
     - 65.7
     - 73.8
     - 77.6
     - 66.8
     - 78.5
   * - buffer_noise_unweighted, uV rms (at most 90)
     - 65.6
     - 73.7
     - 77.4
     - 66.7
     - 78.3
   * - buffer_settle, us (at most 10)
     - 5.68
     - 8.25
     - 5.60
     - 6.02
     - 5.44

At slow_lowcap the tail keeps 0.102 V at an input of 0.45 V and the pair 0.122 V at 1.26 V, so the
first stage still has 52 dB of loop gain at the top of the range.

The bias, from ``signoff sim benches/crossings.toml startup --corner
slow_lowcap,fast_highcap,fast_lowsupply`` on the drawn bias: start-up within 11.92, 9.32 and
10.35 us, with a final current of 269, 228 and 304 nA.

The clock generator, from a configuration that includes ``signoff/romsi_clkgen.toml`` and
``benches/crossing_corners.toml`` (``signoff sim CONFIG clkgen --corner CORNER``) on the drawn
clock generator: gaps of 161.5 and 156.6 ns and a clk1a lead of 131.5 ns at slow_lowcap, 108.2,
105.6 and 90.4 ns at fast_highcap, and 136.3, 133.0 and 113.4 ns at fast_lowsupply, with a dvdd
power of 0.171, 0.228 and 0.177 uW. With mode high ground stays at or below 0.028 V and excite at
or above 1.66 V. This run was made before the buffer's and bias's enable inverters were added;
the clock generator itself has not changed since. ``benches/crossings_blocks.toml`` runs the
same bench on the clock generator's schematic, because ``benches/blocks.toml`` keys no layout.

The banks and Cres, each from its own configuration with the crossing corners included
(``doc/romsi_cref_bank_layout.rst`` and ``doc/romsi_cf_bank_layout.rst`` give the tables): every
bit weight stays within 0.11% of its binary ratio, the Cref unit is 21.20 fF at slow_lowcap and
fast_lowsupply and 29.23 fF at fast_highcap, the Cf unit 219.9 and 282.1 fF, and Cres 12.000 Cf
units at every crossing.

Drawn macro on its whole extraction
-----------------------------------

The transfer bench of the macro's configuration was run once on the whole extracted romsi_analog,
every block and the wiring between them, at the three crossings, from
``benches/crossings_macro.toml``, which adds ``benches/crossing_corners.toml`` to
``signoff/romsi_analog.toml``:

.. code-block:: text

    signoff sim benches/crossings_macro.toml transfer --corner slow_lowcap,fast_highcap,fast_lowsupply -j 3

It took 133 s of wall time and 370 CPU seconds of user time for the three corners. The INL row
holds at each of them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_lowcap
     - fast_highcap
     - fast_lowsupply
   * - transfer.inl_pct
     - 0.25
     - 0.0058
     - 0.0103
     - 0.0068
   * - Vout over the sweep, V
     -
     - 0.493 to 1.155
     - 0.711 to 1.226
     - 0.493 to 1.155
   * - transfer.gain_error_pct
     - -20 to 20
     - 13.10
     - -11.89
     - 13.09
   * - transfer.csen_error_ff, nominal equation
     - 26, at tt only
     - 507.2
     - 458.6
     - 507.1

The recovered Csen error there is the MIM corner's gain error read through the nominal equation,
as ``function_gain`` shows, and its limit applies at tt, where the same bench gives 11.6 fF.

Supply split
------------

The pfet enable clamps of the bias, buffer and OTA sit on avdd, and they took their gates from
en, whose high level is dvdd. At supply_split (ff, 70 C, low res and cap, avdd 1.9 V, dvdd 1.7 V)
the avdd current of the power bench fell from 12.82 uA at fast to 11.86 uA, and the buffer's unity
gain at 0.45 V from 368 to 330 kHz. The clamps now take a copy of en made on avdd
(``doc/failures/enable-clamps-supply-split.rst``). With it, on every block drawn and extracted
(``signoff sim benches/crossings.toml power powerdown --corner supply_split,fast``):

.. list-table::
   :header-rows: 1

   * - Figure
     - fast
     - supply_split
   * - avdd current, active, uA
     - 12.82
     - 12.89
   * - active power, uW
     - 25.19
     - 25.28
   * - avdd current in power-down, nA (at most 200)
     - 6.73
     - 6.72
   * - dvdd current in power-down, nA (at most 200)
     - 2.96
     - 2.15

The active power row applies at tt alone, where the macro draws its budget; both corners here are
at avdd 1.9 V and 70 C. The buffer_loop bench gives the same loop at supply_split as at fast (83.7
degrees, 368 kHz at 0.45 V).
