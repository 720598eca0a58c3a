Resistive sweep at 1 kHz
========================

In resistive mode the bench current reference drives Rsen from vres to avss, and the fixed 3 pF
Cres samples vres in phase 1 and returns it to vref in phase 2. With Cref at code 0 and Cf at code
15 (4 pF) the output is::

    Vout = Vref - Cres x (Vref - Rsen x Iref) / Cf

so Rsen from 0.5 to 1.3 MOhm at Iref = 1 uA gives Vout from 0.6 to 1.2 V. Each phase 1 kicks vres
by the charge that Cres takes from it, and vres recovers through Rsen x (Cres + 10 pF), 17 us at
1.3 MOhm. That is why the mode runs at a 1 kHz clock over this range.

``benches/resistive_sweep.sp`` runs the whole macro at 1 kHz with the sensor fixture of the signoff
benches (a 2 pF electrode with 10 nS across it on the pads, Cp1 = 10 pF, Cp2 = 50 pF, 1 GOhm and
10 pF at vres). It wakes the macro in resistive mode with hold-off code 2, steps Rsen through eight
values from 0.5 to 1.3 MOhm in phase 2, one cycle a value, and samples Vout at the end of phase 2
of edges 8 to 15. ``benches/measure.py resistive`` then gives the same figures as the 15 kHz
resistive bench, at Iref = 1 uA. Its rows are in ``benches/resistive_sweep.toml``, a configuration
that CI does not run.

Results
-------

The figures below are of the schematic blocks with the extracted core. They come from
``make resistive-sweep``, which you can run again to repeat them. It runs these three commands in
parallel and fails when a corner misses a row::

    signoff sim benches/resistive_sweep.toml resistive_sweep --corner tt --out build/resistive_sweep/tt
    signoff sim benches/resistive_sweep.toml resistive_sweep --corner slow --out build/resistive_sweep/slow
    signoff sim benches/resistive_sweep.toml resistive_sweep --corner fast --out build/resistive_sweep/fast

Each corner simulated 15 ms in about 15 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - inl_pct, best-fit line, % of span
     - 0.25 or less
     - 0.0387
     - 0.0207
     - 0.0139
   * - gain_error_pct, slope against Cres x Iref / Cf (0.75 uV/Ohm), %
     - -20 to 20
     - -0.694
     - -0.695
     - -0.734
   * - recovery_error_pct, Rsen from Vout with nominal Cres and Cf, % of the 0.8 MOhm range
     - no row
     - 0.512
     - 0.486
     - 0.599
   * - Vout at 0.5 MOhm, V
     - ideal 0.6
     - 0.60307
     - 0.60292
     - 0.60359
   * - Vout at 1.3 MOhm, V
     - ideal 1.2
     - 1.19879
     - 1.19875
     - 1.19921

Both rows are met at every corner. The recovery error is printed, and is held by a row only in the
15 kHz resistive bench at tt.

The first run of the target missed the INL row at every corner (8.28% of span at tt, gain error
-8.9%), because the deck stepped Rsen one cycle too late. The cause and the fix are in
``doc/failures/resistive-sweep-step-timing.rst``. The figures above come from the corrected deck.
