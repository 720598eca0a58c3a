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
