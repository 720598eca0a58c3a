Drawn clock generator
=====================

romsi_clkgen, the non-overlap clock generator, is drawn by ``layout/romsi_clkgen.py``, a gdstk
script that writes ``build/layout/romsi_clkgen.gds``. You can draw it with ``make layout``. Every
bench of the models configuration that holds the clock generator simulates its extraction
(capacitance only), and the analog configuration ``signoff/romsi_clkgen.toml`` holds its DRC, LVS
and the gap rows.

Floorplan
---------

The block is 145.4 um wide and 159.9 um high. Four transistor rows lie one above the other: the
logic pfets, the logic nfets, the delay and driver nfets and the delay and driver pfets. In each row
the phase-1 gates lie left of the middle and the phase-2 gates right of it, as a mirror image, with
the clock input and run gate in the middle of the logic rows. The two L = 10 um delay lines lie side
by side in the middle of the delay rows, each beside its dummy, and the drivers lie outward of
them. Each net has a met3 column, and each phase-2 column sits at the mirror position of its
phase-1 partner, so both paths see the same track lengths.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
   * - dvdd, dvss, clk, run, mode
     - top, on met3
   * - clk1, clk1_b, clk1a, clk1a_b, clk2, clk2_b, excite, excite_b, ground
     - bottom, on met3

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Matching as drawn
   * - phase paths
     - the phase-2 NAND, early and late inverters and drivers are the mirror image of the phase-1
       ones, device for device. excite takes one inverter more than ground, which is placed
       outermost so that the rest stays mirrored
   * - delay lines
     - the two L = 10 um inverters side by side in the middle of their rows, each with its dummy
   * - delay nodes
     - delay1_a, delay1_b and their phase-2 partners rise over the delay lines and not in the side
       channels, which would add about 20 fF to each node

Checks and extraction
---------------------

The figures below come from the CI run of commit 640b7d5 (``signoff run signoff/romsi_clkgen.toml``
within ``make check``), which ended SIGNOFF PASS. Magic's full rules and the kit's KLayout deck
report no error, and the LVS match covers 70 devices and 14 ports. The extraction holds 70 MOS
devices.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area (romsi_clkgen.area_um2)
     - 23244 um2
   * - wiring capacitance (romsi_clkgen.wiring_fF)
     - 901 fF

150 fF of the wiring capacitance lies between dvdd and the substrate under the marked dvss rings,
which Magic keeps as a net of its own (untied_substrate). The busiest clock and gate nodes carry
15 to 21 fF to that substrate. The two delay lines' a nodes couple by 3 fF.

The gap rows of the same run, on the extracted clock generator, give these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - clkgen_gap12 (clkgen.gap12_ns), 50 to 200 ns
     - 127.1
     - 161.5
     - 108.2
   * - clkgen_gap21 (clkgen.gap21_ns), 50 to 200 ns
     - 123.7
     - 156.6
     - 105.7
