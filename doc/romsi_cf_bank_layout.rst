Drawn Cf bank and Cres
======================

romsi_cf_bank, the 5-bit feedback bank with its fixed unit, and romsi_cres, the 3 pF input of the
resistive mode, are drawn by ``layout/romsi_cf_bank.py`` and ``layout/romsi_cres.py``. The two
gdstk scripts write ``build/layout/romsi_cf_bank.gds`` and ``build/layout/romsi_cres.gds``, and
you can draw both with ``make layout``. Each block has an analog configuration of its own,
``signoff/romsi_cf_bank.toml`` and ``signoff/romsi_cres.toml``, which holds its DRC, its LVS and
the capacitance rows of a short .ac bench on the extraction.

Both arrays are drawn from the same 250 fF unit through ``mim_array`` in ``layout/devices.py``.
The unit side and the unit counts come from ``tools/mim_units.toml``, which
``tools/make_banks.py`` also reads to write ``cells/romsi_cf_bank.spice`` and
``cells/romsi_cres.spice``. If you resize the unit or change a count, run ``make banks`` and draw
the block again, and the netlist and the layout still match.

Floorplan
---------

Each array is a grid of cap_mim_m3_1 units in a ring of dummy units of the same size, with both
plates of every dummy on avss. Horizontal channels lie between the unit rows, and they alternate
between top-plate channels (met3 buses) and bottom-plate channels (met2 buses). Every unit has
one met4 stub from its top plate across its top-plate channel and one met3 stub from its bottom
plate across its bottom-plate channel, with a via onto its own net's bus. The stubs all have the
same length, whatever bus they land on, so every unit of every bit sees the same wiring. Top and
bottom nets never share a channel, and no plate net runs beside a plate net of the other kind.

The top-plate buses leave the array on the right and meet a met4 joiner for each net, which comes
down to the select row. The bottom-plate buses leave on the left, where each net has a met3
column down to the bottom-plate switch rows. Below the array, one above the other, lie the
top-plate selects and vref holds (lvt nfets, then pfets) under the top joiners, the bottom-plate
switches (lvt nfets, then pfets) and the gate logic. The switches run from avdd and avss, and the
logic from dvdd and dvss in rings of its own that carry the 81/53 marker. n has the outermost
column on the right and the top tracks of the select rows, so it lies on the far side of the
block from every clock column, and the gate lines of the selects are static. In the Cf bank the
gate logic is a slice for each bit, and the slices repeat one floorplan, so a net that they share
(clk1_b, clk2_b, dvdd, dvss) is one track across all of them.

romsi_cres is drawn the same way and then mirrored, so its n column lies on its left edge. Its
channels keep the Cf bank's seven bus places, so both arrays have the same row pitch and the
same height. You place Cres at the right edge of the Cf bank with both arrays at the same height,
so the unit rows line up and the two n columns meet.

.. list-table::
   :header-rows: 1

   * - Block
     - Port
     - Edge
   * - romsi_cf_bank
     - n
     - right, on met3
   * - romsi_cf_bank
     - out, vref, avss, avdd, dvss, dvdd, clk2_b, clk2, clk1_b, clk1, cf4 to cf0
     - bottom, on met3
   * - romsi_cres
     - n
     - left, on met3
   * - romsi_cres
     - vres, vref, avss, avdd, dvss, dvdd, mode, clk2_b, clk1, clk2, clk1_b
     - bottom, on met3

clk1_b and clk2 are ports of romsi_cres that its circuit does not use, so each is a labelled met3
stub.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Matching as drawn
   * - Cf units
     - 4 rows of 8 units, each bit in pairs mirrored about the centre of the array, so every bit
       from 1 up has its centroid there. The fixed unit and bit 0 share the pair nearest the
       centre, and the other pairs go out from the centre, each to the bit with the largest share
       still to place
   * - Cres units
     - 4 rows of 3 units of the Cf unit, so Cres and Cf move alike over the MIM corners
   * - dummy ring
     - one ring of dummy units around each array at the array's own pitch, so every unit has the
       same neighbours at the same distance
   * - top-plate wiring
     - the same stub for every unit, across a channel that holds top-plate buses alone

The Cf array is placed as follows, top row first (f is the fixed unit, the digits are the bits).

.. code-block:: text

   4 4 4 3 2 3 3 4
   3 2 4 1 0 4 4 4
   4 4 4 f 1 4 2 3
   4 3 3 2 3 4 4 4

Unit size
---------

The kit's MIM model leaves out the fringe between the plates, which the extraction adds at about
0.24 fF per um of plate edge. A unit sized for the model alone comes out about 4% high, and the
first bank, drawn with 11.03 um units, gave 260.98 fF at tt (``signoff sim
signoff/romsi_cf_bank.toml romsi_cf_bank --corner tt``). The side is therefore set from the
extraction: 10.79 um gives a unit of 249.95 fF fitted over all 32 codes, while the model alone
gives 239.37 fF for the same side (``signoff sim signoff/romsi_cf_bank.toml romsi_cf_bank
--corner tt --schematic``).

Benches
-------

``benches/romsi_cf_bank.sp`` holds the bank in phase 2, drives out with ac 1 V, holds n at 0.9 V
and takes the capacitance of each of the 32 codes from the imaginary part of the current into n
at 10 kHz. It writes them to a samples file, and ``benches/measure.py bank`` fits the unit and
each bit's weight. ``benches/romsi_cres.sp`` holds Cres in phase 1, drives vres and reads Cres
with mode low (code 0) and mode high (code 1). It also reads the mode-high capacitance in phase 2,
where the bottom plate must sit on vref. The switch rows of Cres read their own run of the deck
(bench romsi_cres_switch), because the fit stops with an error when Cres never reaches n.

Both benches print the real part of the current against the imaginary one as loss_pct. At slow
the switch path of bit 4 is about 40 kOhm, so the benches run at 10 kHz, where a loss of 3% would
move the read capacitance by only 0.09%.

Checks and extraction
---------------------

The figures below come from ``signoff run signoff/romsi_cf_bank.toml`` and ``signoff run
signoff/romsi_cres.toml`` in the CI run of commit 640b7d5 (within ``make check``), which both
ended SIGNOFF PASS. Magic's full rules and the
kit's KLayout deck report no error in either block.

.. list-table::
   :header-rows: 1

   * - Figure
     - romsi_cf_bank
     - romsi_cres
   * - size
     - 163.3 um by 283.2 um
     - 87.3 um by 232.4 um
   * - area (area_um2)
     - 46253 um2
     - 20289 um2
   * - wiring capacitance (wiring_fF)
     - 1861.5 fF
     - 431.9 fF
   * - LVS match
     - 141 devices, 16 ports
     - 33 devices, 12 ports
   * - devices in the extracted netlist
     - 169 (109 MOS, 32 units, 28 dummies)
     - 51 (21 MOS, 12 units, 18 dummies)

The plate fringe is the largest part of the wiring capacitance: 166.7 fF from bot4 to top4 in the
Cf bank, 10.4 fF a unit, and 126.9 fF from bottom to top in Cres.

.. list-table::
   :header-rows: 1

   * - Row (figure), limit
     - tt
     - slow
     - fast
   * - cf_unit (romsi_cf_bank.unit_error_pct), -0.5 to 0.5 %, at tt
     - -0.022
     - (+12.84)
     - (-12.03)
   * - cf_weights (romsi_cf_bank.weight_error_pct), at most 0.5 %
     - 0.097
     - 0.079
     - 0.110
   * - cf_loss (romsi_cf_bank.loss_pct), at most 3 %
     - 0.133
     - 1.062
     - 0.057
   * - cres_value (romsi_cres.unit_error_pct), -0.5 to 0.5 %, at tt
     - -0.025
     - (+12.84)
     - (-12.03)
   * - cres_select (romsi_cres_switch.off_ff), at most 3 fF
     - 1.4e-9
     - 1.2e-7
     - 2.9e-10
   * - cres_phase2 (romsi_cres_switch.phase2_ff), at most 3 fF
     - 7.6e-7
     - 4.2e-5
     - 1.5e-7
   * - cres_loss (romsi_cres_switch.loss_pct), at most 3 %
     - 0.093
     - 0.752
     - 0.040

The bracketed figures are not judged, because the kit's MIM corners move every unit alike. They
come from ``signoff sim signoff/romsi_cf_bank.toml romsi_cf_bank --corner CORNER`` and the same
command for romsi_cres. The unit is 282.10 fF at slow and 219.93 fF at fast, and Cres is
3385.2 fF and 2639.1 fF, so Cres stays at 12.000 units at both corners.

On the extraction the bench takes 8.8 CPU seconds for the Cf bank and 2.8 s for Cres at tt,
against 7.1 s and 1.8 s on the schematics (user time of ``signoff sim ... --corner tt``, with and
without ``--schematic``).

Crossing corners
----------------

Each bench was run once on the extraction at the crossing corners of
``benches/crossing_corners.toml``, through a configuration that includes the block's own and
those corners (``signoff sim CONFIG romsi_cf_bank --corner CORNER``, and romsi_cres and
romsi_cres_switch for Cres). Every figure stays within its row.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_lowcap
     - fast_highcap
     - fast_lowsupply
   * - Cf unit
     - 219.92 fF
     - 282.13 fF
     - 219.93 fF
   * - Cf weight error
     - 0.106 %
     - 0.086 %
     - 0.110 %
   * - Cf loss
     - 0.833 %
     - 0.073 %
     - 0.117 %
   * - Cres
     - 2638.9 fF
     - 3385.4 fF
     - 2639.1 fF
   * - Cres with mode low
     - 9.0e-8 fF
     - 3.7e-10 fF
     - 1.4e-9 fF
   * - Cres in phase 2
     - 2.5e-5 fF
     - 2.4e-7 fF
     - 6.3e-7 fF
   * - Cres loss
     - 0.588 %
     - 0.051 %
     - 0.083 %

Planted faults
--------------

``tests/faults/cf_bank_unit_count.patch`` (the fault fault_circuit_model) gives bit 3 of the Cf bank 7 units in the unit table.
The netlist and the layout both follow and LVS still matches, and the fault entry of
``signoff/romsi_cf_bank.toml`` is caught by cf_weights at 10.42 to 10.43% at every corner.
``tests/faults/cres_phases_swapped.patch`` (the fault fault_cres) exchanges the gates of the Cres bottom-plate switches
in ``tools/make_banks.py`` and ``layout/romsi_cres.py`` alike. The fault entry of
``signoff/romsi_cres.toml`` is caught by cres_phase2, which reads all of Cres (2639 to 3385 fF) in
phase 2.
