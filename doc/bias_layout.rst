Drawn bias
==========

romsi_bias, the beta-multiplier bias, is drawn by ``layout/romsi_bias.py``, a gdstk script that
writes ``build/layout/romsi_bias.gds``. You can draw it with ``make layout``. Every bench of the
models configuration that holds the bias simulates its extraction (capacitance only), and the
analog configuration ``signoff/romsi_bias.toml`` holds its DRC, LVS and the start-up row.

Floorplan
---------

The block is 81.2 um wide and 139.2 um high. Three transistor rows lie one above the other: the pfet
mirror with the pfet clamp and both enable pfets, the nfet pair with the output sinks, and the
output cascodes with the cascode diode, the nfet clamps and both enable nfets. The degeneration
resistor sits below them, and the start-up, one pfet row and one nfet row, sits beside the resistor,
away from the core rows. Each row has its own tap ring and a met2 track for each of its nets above
and below, which reaches its net's met3 wire in a channel on the left. The five ports leave that
channel on met3 at the bottom edge, each labelled in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
   * - ib_ota, ib_buf, en, avdd, avss
     - bottom, on met3, from left to right

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Matching as drawn
   * - pfet mirror
     - xmirror_diode and xmirror_out as four 5 um by 2 um fingers in one diffusion in the order
       ABBA, the two B fingers sharing their drain. xcascode_source is one finger of the same size
       beside it, so that it carries half the mirror current by geometry
   * - beta-multiplier pair and sinks
     - 5 um by 4 um fingers in the order W O W U W F W, with minimum diffusion breaks and one
       implant across the row. Each W is two fingers of xwide on a shared drain, U is xunit_diode,
       and O and F are xsink_ota and xsink_buf. The eight wide fingers and the two sinks each have
       their centroid on the unit
   * - degeneration resistor
     - six res_high_po strips of 0.35 um by 48 um at a 2 um pitch in one substrate ring, joined head
       to head on met1, with a dummy strip on avss at each end
   * - start-up
     - xstart_enable, the four L = 6 um pull-up fingers in one diffusion, xstart_sense, xstart_inject
       and xstart_clear, in two rows beside the resistor

The output cascodes keep their 10 um single fingers, and the three L = 6 um cascode diode fingers
share one diffusion. The start-up tracks reach the channel over the resistor ring, inside its
height, so they cross no other track.

Checks and extraction
---------------------

The figures below come from the CI run of commit 640b7d5 (``signoff run signoff/romsi_bias.toml``
within ``make check``), which ended SIGNOFF PASS. Magic's full rules and the kit's KLayout deck
report no error, and the LVS match covers 40 devices and 5 ports. The extraction holds 36 MOS
devices.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area (romsi_bias.area_um2)
     - 11302 um2
   * - wiring capacitance (romsi_bias.wiring_fF)
     - 373 fF

The largest share of the wiring capacitance is 74 fF between avdd and avss, across the tap rings
and the supply wires. gate_n carries 34 fF to avss and 14 fF to gate_p, against the 10 fF and
nothing of the estimate that the schematic held before the block was drawn.

The start-up row of the same run, on the extracted bias, gives these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - bias_startup (startup.time_us), at most 100 us
     - 10.6 us
     - 12.1 us
     - 9.3 us
   * - final current on each pin (startup.final_na)
     - 240 nA
     - 198 nA
     - 309 nA
