Drawn Cref bank
===============

romsi_cref_bank, the 8-bit binary reference bank, holds 255 cap_mim_m3_1 units of 25 fF (bit k has
2^k units), so it spans 0 to 6.375 pF and code 80 gives 2.000 pF. It is drawn by
``layout/romsi_cref_bank.py``, a gdstk script that writes ``build/layout/romsi_cref_bank.gds``, and
you can draw it with ``make layout``. The script and ``tools/make_banks.py``, which writes the
netlist, both read the unit side and the unit counts from ``tools/mim_units.toml``, so a unit
resized there keeps the LVS match. The analog configuration ``signoff/romsi_cref_bank.toml`` holds
the bank's DRC, LVS and the two capacitance rows of the .ac bench ``benches/romsi_cref_bank.sp``.

Floorplan
---------

The block is 123.4 um wide and 205.7 um high. The array takes the middle: 16 x 16 positions of
3.31 um capacitors at a 4.79 um row pitch inside a ring of 68 dummy units of the same size, 120 um
wide and 85 um high. The columns are paired, and each pair shares a channel between its two
columns. Every unit has its own met3 bottom plate and reaches the channel with two stubs of one
shape, a met4 stub from its top plate and a met2 stub from a met3 tongue of its bottom plate. In
the channel a met3 floor on avss lies between the met4 top routes above and the met2 bottom routes
below, so the top and bottom plates of different bits meet only inside the units.

The top routes run north over the floor to one met3 bus for each bit. Above the buses sit eight
select slices, one for each bit over its channel, each with the top-plate select pair and the vref
hold. The n track runs along the select slices at the north edge, where no clock or gate logic is
placed. The bottom routes run south under the floor to one met3 bus for each bit, and below them
sit eight switch slices, each with the bottom-plate switches and the bit's NAND, NOR and inverters.
The gate logic runs on dvdd and dvss, and its nfets sit in their own dvss rings marked with 81/53.
The clock inputs enter these slices from the south edge only. cref and its inverse rise from each
switch slice to its select slice on met1 under the channel floor, so they cross bottom routes but
never a top route.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
   * - n, vref
     - north, on met3
   * - avss, cref7 to cref0, vexc, dvdd, dvss, clk1_b, clk2_b, clk1, clk2
     - south, on met3
   * - avdd
     - south, on met1

clk1 and clk2 are ports of the subcircuit that no device uses, so they are labelled pins with no
connection.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Matching as drawn
   * - bits 7, 6 and 5
     - whole columns, 7 6 7 5 7 6 7 from the west edge to the middle and the mirror image east of
       it, so each bit's centroid lies at the array centre
   * - bits 4 to 0
     - the two middle columns, each the point reflection of the other. Bit 4 takes half of each
       column, bits 3, 2 and 1 take as many units in each, bit 0 takes the unit next to the centre
       and the spare at its reflection is a dummy
   * - stubs
     - one stub shape for every unit, mirrored between the two columns of a pair. The routes of a
       column are ordered so that no stub crosses another route on its own metal
   * - dummies
     - the ring and the spare have both plates tied to avss on their met3, which joins the ring and
       the channel floors, so LVS drops them as shorted devices

Sizing the unit
---------------

The kit's model leaves out what Magic extracts between the plates of a drawn unit: the met4 top
plate over the met3 bottom plate, the fringe at the capacitor edge and the stubs. For this drawing
that is 1.05 fF, or 4.4% of the unit. The side is therefore set by the extraction and the bench. At
tt, 3.30 um gave 24.84 fF a unit and 3.31 um gives 24.99 fF, against 23.94 fF for the schematic
alone (``signoff sim signoff/romsi_cref_bank.toml cref_bank --corner tt``, with and without
``--schematic``; the 3.30 um run was made with the drawing as it was then, and its folder was not
kept). The side must lie on the 5 nm grid, or the units snap to two sizes that differ by 0.3%, and
the script refuses a side off the grid.

The bench holds phase 1, drives vexc with 1 V ac and reads the current into n, which a source
holds at 0.9 V. Every bottom plate then moves, including those of unselected bits, which stay at
vexc in operation. The bench therefore also counts what the wiring of one bit couples to the bottom
plates of the others: 0.042 fF for bit 0 (0.17% of its unit), falling to 0.007 fF a unit for bit 7.

Checks and extraction
---------------------

The figures below come from ``signoff run signoff/romsi_cref_bank.toml`` in the CI run of commit
640b7d5 (within ``make check``), which ended SIGNOFF PASS. Magic's full rules and the kit's KLayout
deck report no error, and the LVS match covers 399 devices and 19 ports (netgen's own report counts
171 devices and 83 nets once it merges the parallel units of each bit). The extracted netlist holds
144 MOS, 255 units, 69 dummy units and 905 wiring capacitors, against 144 MOS and 255 units in the
schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area (romsi_cref_bank.area_um2)
     - 25394 um2
   * - wiring capacitance (romsi_cref_bank.wiring_fF)
     - 2286 fF

Of the wiring capacitance, 400 fF lies between the bottom plates and avss, 283 fF between the top
plates and avss and 267 fF between top and bottom plates, all but about 2 fF of it within one bit. n
carries 40 fF, all of it to avss, vref, avdd and the top plates. From vexc and every bottom plate to
n the extraction gives no capacitance.

The rows of the same run, on the extracted bank:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - cref_unit (cref_bank.unit_error_pct), -0.5 to 0.5%, tt only
     - -0.042
     - 
     - 
   * - cref_weights (cref_bank.weight_error_pct), at most 0.5%
     - 0.065
     - 0.042
     - 0.077
   * - unit (cref_bank.unit_ff), fF
     - 24.99
     - 29.23
     - 21.20
   * - code 80, pF
     - 1.999
     - 2.338
     - 1.696

The unit follows the kit's cap corners, which the transfer rows judge in the macro. The bench takes
1.9 CPU seconds of ngspice at tt on the extraction, against 1.8 on the schematic
(``signoff sim signoff/romsi_cref_bank.toml cref_bank --corner tt``, with and without
``--schematic``).

Crossings
---------

The bench was run once at the crossing corners, with the configuration included beside the
crossing corners of the specification's ranges. The weight row holds at each of them.

.. list-table::
   :header-rows: 1

   * - Corner
     - cref_weights, %
     - unit, fF
   * - slow_lowcap
     - 0.069
     - 21.20
   * - fast_highcap
     - 0.056
     - 29.23
   * - fast_lowsupply
     - 0.076
     - 21.20
