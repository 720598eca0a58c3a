Run time
========

Every bench has a CPU budget a corner with every block extracted, the model bench counted as the
sum of its decks, and ``.ci/run`` must finish within 240 CPU minutes (the user time of
``time bash .ci/run``) and 45 minutes on 8 cores. The budgets a corner are 300 CPU s for the
transfer, parasitics, code_change and resistive benches, 480 s for wake, 180 s for mode_change,
150 s for power and powerdown, 90 s a sample for offset, 900 s for the model bench and 300 s for
the flow.

Where the time went
-------------------

Two things held the converting benches back once the blocks were drawn:

- The extraction keeps every finger as a device. The drawn buffer had 371 devices against 53 in its
  schematic. Redrawn with wide fingers (the pair in eight 91.25 um fingers a side, the load in
  eight 105 um fingers a side, the drive in two islands of ten 112 um fingers, the twelve sinks as
  three 40 um fingers and the nine tail units as two 45 um fingers), its extraction has 69 MOS
  devices, the two dummies of the pair among them. The fingers stay as wide as a gate contacted at
  one end allows while its poly resistance, estimated from the sheet resistance, adds under 2% to
  the noise power of its device.
- Every converting deck ran ``tran 100n T``, and ngspice caps the step at tstep when no cap is given,
  so the solver took at least one step every 100 ns through the quiet part of each 33 us phase.
  The decks now cap the step at 1 us (``tran 100n T 0 1u``), and the shared fixture
  ``benches/romsi_converting.spice`` selects the KLU solver. The clock and enable sources are
  PULSE and PWL sources, whose corners are breakpoints, so every edge is still resolved.

The noise deck keeps the default solver, because KLU breaks ``.noise``.

Accuracy of the settings
------------------------

The transfer bench at tt, with all seven blocks drawn and extracted (capacitance only), was run on
the same tree three ways, each by ``signoff sim signoff/romsi.toml transfer --corner tt -j 1`` in a
copy of the tree with only the solver lines changed. The CPU time is the user time of that command.

.. list-table::
   :header-rows: 1

   * - Settings
     - CPU s
     - inl_pct
     - csen_error_ff
     - gain_error_pct
   * - sparse solver, step cap 100 ns (before)
     - 427.5
     - 0.006687
     - 11.569
     - -0.48009
   * - KLU, step cap 1 us (now)
     - 205.1
     - 0.006284
     - 11.547
     - -0.48168
   * - sparse solver, step cap 100 ns, reltol 1e-4 (reference)
     - 638.7
     - 0.006743
     - 11.573
     - -0.48027

Against the reference with a ten times tighter relative tolerance, the new settings move the INL
by 0.00046% of span (2.8 uV), against a limit of 0.25% and a design target of 0.01%, and the gain
error by 0.0014%. The old settings came within 0.00006% of the reference there.

An earlier comparison on the offset bench (540 us, one mismatch sample at tt, with the core, bias,
clock generator and the buffer before its repair drawn, and the banks and Cres as schematics) gave
158 CPU s and 1.7195 mV with the old settings, 120 s and 1.6891 mV with KLU alone, 89.5 s and
1.663 mV with the 1 us cap alone, 55.9 s and 1.663 mV with both, and 211 s and 1.6637 mV with
reltol 1e-4. There the old settings were the farther from the reference. Those runs were made in a
work folder that no longer exists, and the tree they ran has since changed.

The CI run
----------

The ``.ci/run`` of commit 0e5edc8 on a clean clone with an empty HOME finished in 842 s of wall
time, with 5367 CPU seconds of user time (89 CPU minutes) and 80 s of system time, as
``/usr/bin/time`` reported for the whole script. It ran nine configurations, the macro's among them.
The ``.ci/run`` of commit 640b7d5, with eight configurations and no macro, had taken 899 s and 95
CPU minutes, and before the drawn buffer was repaired and the step cap and KLU were set, the same
script took 2915 s and 302 CPU minutes.

Each configuration's time, as ``make check`` printed it (four configurations at a time, the
longest first):

.. list-table::
   :header-rows: 1

   * - Configuration
     - Time
   * - ``signoff/romsi.toml``
     - 706 s
   * - ``signoff/romsi_analog.toml``
     - 377 s
   * - ``signoff/romsi_core.toml``
     - 267 s
   * - ``signoff/romsi_clkgen.toml``
     - 249 s
   * - ``signoff/romsi_buffer.toml``
     - 50 s
   * - ``signoff/romsi_bias.toml``
     - 11 s
   * - ``signoff/romsi_cf_bank.toml``
     - 24 s
   * - ``signoff/romsi_cref_bank.toml``
     - 10 s
   * - ``signoff/romsi_cres.toml``
     - 16 s

Each bench's time a corner in the same run is the time from the writing of its deck to the last
write in its run folder, read from the file times. The machine ran up to four configurations at
once, each with its runs side by side, so on 8 cores a run's wall time also holds the time it waited
for a core. A single-thread ngspice run cannot take more CPU time than wall time, so each figure
bounds that run's CPU time from above, and where a figure is over its budget the CPU time was
measured alone (below).

.. list-table::
   :header-rows: 1

   * - Bench (configuration)
     - tt
     - slow
     - fast
     - Budget a corner
   * - transfer (romsi)
     - 348 s
     - 342 s
     - 345 s
     - 300 s
   * - parasitics (romsi)
     - 343 s
     - 348 s
     - 339 s
     - 300 s
   * - code_change (romsi)
     - 118 s
     - 128 s
     - 99 s
     - 300 s
   * - resistive (romsi)
     - 122 s
     - 109 s
     - 108 s
     - 300 s
   * - wake (romsi)
     - 217 s
     - 213 s
     - 220 s
     - 480 s
   * - mode_change (romsi)
     - 61 s
     - 56 s
     - 51 s
     - 180 s
   * - power (romsi, tt only)
     - 59 s
     -
     -
     - 150 s
   * - powerdown (romsi)
     - 26 s
     - 26 s
     - 25 s
     - 150 s
   * - offset (romsi, 20 samples at tt)
     - 17 to 81 s a sample, 881 s in all
     -
     -
     - 90 s a sample
   * - model (romsi, tt and slow)
     - 210 s of wall time
     - 206 s of wall time
     -
     - 900 s, sum of its decks
   * - noise (romsi)
     - 6 s
     - 11 s
     - 10 s
     -
   * - ota_loop (romsi)
     - 12 s
     - 12 s
     - 19 s
     -
   * - buffer_loop (romsi)
     - 1 s
     - 1 s
     - 1 s
     -
   * - startup (romsi)
     - 2 s
     - 2 s
     - 3 s
     -
   * - flow (romsi, no corner)
     - 103 s
     -
     -
     - 300 s
   * - logic (romsi, no corner)
     - under 1 s
     -
     -
     -
   * - transfer (romsi_analog, whole macro)
     - 363 s
     - 347 s
     - 359 s
     - 300 s
   * - transfer (romsi_core)
     - 251 s
     - 252 s
     - 260 s
     - 300 s
   * - clkgen (romsi_clkgen)
     - 239 s
     - 247 s
     - 242 s
     -
   * - buffer_loop, buffer_input (romsi_buffer)
     - 3 s, 2 s
     - 4 s
     - 2 s
     -
   * - startup (romsi_bias)
     - 6 s
     - 6 s
     - 5 s
     -
   * - cref_bank (romsi_cref_bank)
     - 2 s
     - 2 s
     - 2 s
     -
   * - romsi_cf_bank (romsi_cf_bank)
     - 8 s
     - 8 s
     - 8 s
     -
   * - romsi_cres, romsi_cres_switch (romsi_cres)
     - 1 s, 1 s
     - 1 s
     - 1 s
     -

The transfer and parasitics runs of the models configuration and the macro's transfer runs waited
for cores, because the macro's three transfer runs now start beside them. Each of these was run
again as a command of its own with one ngspice thread, ``signoff sim CONFIG BENCH --corner CORNER -j
1``, on the circuits, benches and layout of commit 0e5edc8, with up to nine such commands running at
once, and the user time of each command is below. It includes signoff's LVS and extraction of what
the run holds. The other converting benches were timed the same way at tt only.

.. list-table::
   :header-rows: 1

   * - Bench (configuration), CPU s
     - tt
     - slow
     - fast
     - Budget a corner
   * - transfer (romsi)
     - 100.6
     - 121.4
     - 144.7
     - 300
   * - parasitics (romsi)
     - 151.4
     - 134.1
     - 139.4
     - 300
   * - transfer (romsi_analog, whole macro)
     - 142.5
     - 139.7
     - 136.4
     - 300
   * - code_change (romsi)
     - 93.1
     -
     -
     - 300
   * - resistive (romsi)
     - 141.5
     -
     -
     - 300
   * - wake (romsi)
     - 175.8
     -
     -
     - 480
   * - mode_change (romsi)
     - 85.5
     -
     -
     - 180
   * - power (romsi)
     - 70.1
     -
     -
     - 150
   * - powerdown (romsi)
     - 29.8
     -
     -
     - 150

Every bench keeps to its budget. The macro's own transfer run takes 1.4 times the transfer run of
the models configuration, which simulates the leaves' extractions with the wiring as one
capacitance a net (``doc/macro_layout.rst``).

The model bench runs its decks four at a time, so its wall time undercounts its CPU time. Run
alone at tt (``signoff sim signoff/romsi.toml model --corner tt -j 1``), the bench and its decks
took 341 CPU seconds of user time against the 900 s budget. The slow corner was not timed
alone. Two offset samples at tt (``--samples 2``) took 47 CPU seconds. The five planted
faults took 42 s in all.

Drawn against schematic at tt
-----------------------------

Each bench that holds a drawn block was run at tt on one thread twice, once on the extractions and
once on the schematics alone, side by side on the circuits, benches and layout of commit 0e5edc8
(``signoff sim CONFIG BENCH --corner tt -j 1``, and the same with ``--schematic``; the offset bench
with ``--samples 2``). The 48 commands ran seven at a time on 8 cores, the longest first. The
figures are the user time of each command, so the drawn runs also count signoff's LVS and
extraction of the blocks that they hold, a few seconds each, and the romsi_analog transfer run the
extraction of the whole macro. The benches of the models configuration add the measured wiring
between the blocks in both runs, while the macro's schematic run has none, because its deck leaves
the wiring to the extraction. On the schematics the banks and Cres read 4.2% under their units,
because their sides are sized for the extracted capacitance, so the schematic runs of the transfer,
offset and bank benches miss rows that the drawn runs meet. Their times are still the cost of the
same decks.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Drawn, CPU s
     - Schematic, CPU s
     - Ratio
   * - romsi, transfer
     - 116.6
     - 63.7
     - 1.83
   * - romsi, parasitics
     - 126.5
     - 64.9
     - 1.95
   * - romsi, code_change
     - 80.3
     - 42.4
     - 1.90
   * - romsi, resistive
     - 119.2
     - 70.4
     - 1.69
   * - romsi, wake
     - 134.2
     - 77.2
     - 1.74
   * - romsi, mode_change
     - 66.1
     - 36.8
     - 1.80
   * - romsi, power
     - 47.8
     - 21.5
     - 2.22
   * - romsi, powerdown
     - 27.2
     - 11.7
     - 2.32
   * - romsi, offset
     - 46.1
     - 24.9
     - 1.85
   * - romsi, model
     - 370.3
     - 233.0
     - 1.59
   * - romsi, noise
     - 16.5
     - 9.1
     - 1.81
   * - romsi, ota_loop
     - 19.7
     - 15.6
     - 1.27
   * - romsi, buffer_loop
     - 7.8
     - 1.6
     - 4.83
   * - romsi, startup
     - 3.4
     - 3.0
     - 1.12
   * - romsi_analog, transfer
     - 124.0
     - 48.4
     - 2.56
   * - romsi_core, transfer
     - 75.8
     - 65.9
     - 1.15
   * - romsi_clkgen, clkgen
     - 108.9
     - 88.4
     - 1.23
   * - romsi_buffer, buffer_loop
     - 6.8
     - 1.5
     - 4.54
   * - romsi_buffer, buffer_input
     - 7.1
     - 1.1
     - 6.67
   * - romsi_bias, startup
     - 3.2
     - 2.5
     - 1.29
   * - romsi_cref_bank, cref_bank
     - 2.4
     - 1.8
     - 1.31
   * - romsi_cf_bank, romsi_cf_bank
     - 5.0
     - 4.3
     - 1.16
   * - romsi_cres, romsi_cres
     - 1.6
     - 1.0
     - 1.58
   * - romsi_cres, romsi_cres_switch
     - 1.6
     - 1.1
     - 1.54

The converting benches of the models configuration take 1.6 to 2.3 times their schematic time with
every block extracted, and the whole extracted macro 2.56 times its schematic on the transfer bench.
The short loop and input benches of the buffer take 4.5 to 6.7 times, a few seconds each. The model
bench runs its decks four at a time, and its figure is the sum of their CPU time. The offset figure
holds two samples. Every drawn figure here is under its bench's budget a corner.
