Drawn buffer
============

romsi_buffer, the Miller output buffer, is drawn by ``layout/romsi_buffer.py``, a gdstk script that
writes ``build/layout/romsi_buffer.gds``. You can draw it with ``make layout``. Every bench of the
models configuration that holds the buffer simulates its extraction (capacitance only), and the
analog configuration ``signoff/romsi_buffer.toml`` holds its DRC, LVS and the buffer_stability row.

Floorplan
---------

The block is 280.9 um wide and 216.0 um high. Three transistor rows lie one above the other on the
left: the pfet row with the bias mirror, the mirror load and the four drive quarters, the lvt input
pair, and the nfet row with the sinks, the tail and the sink diode. The sink gate filter, ten
100 um res_high_po segments, lies below the rows, with the nulling and feedback resistors beside
it. The Miller capacitor (88 um square) and the filter capacitor (70 um square) lie to the right.
Each row has its own tap ring and a met2 track for each of its nets, which reaches its net's met3
column in a channel on the left. The six ports leave that channel on met3 at the bottom edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
   * - ib, en, in, out, avdd, avss
     - bottom, on met3, from left to right

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Matching as drawn
   * - lvt input pair
     - xinput_plus and xinput_minus as 18.75 um by 2 um fingers in one diffusion, in two-finger
       units in the order ABBA repeated, with an avss dummy finger at each end, inside the row's
       substrate ring
   * - mirror load
     - xload_diode and xload_out as 17.5 um by 0.5 um fingers in two-finger units in the order ABBA
       repeated, in one diffusion
   * - second stage
     - the four drive quarters side by side on the load's row, at the load's finger size and
       current density, and the twelve sinks and nine tail units in two-finger units in mirror
       image on both sides of the sink diode
   * - bias mirror
     - xbias_diode and xbias_mirror as four 5 um by 1 um fingers in the order ABBA
   * - Miller capacitor
     - one MIM of 88 um by 88 um with its met3 bottom plate on out and its top plate on miller

The filter is placed away from the input pair, and the resistor tracks reach the channel over the
filter ring, inside its height, so they cross no other track. The straps of the filter capacitor
leave over its top edge and cross no plate of the Miller capacitor.

Checks and extraction
---------------------

The figures below come from one ``signoff run signoff/romsi_buffer.toml`` on this tree, which ended
SIGNOFF PASS. Magic's full rules and the kit's KLayout deck report no error, and the LVS match
covers 53 devices (as netgen merges parallel units) and 6 ports.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area (romsi_buffer.area_um2)
     - 60655 um2
   * - wiring capacitance (romsi_buffer.wiring_fF)
     - 3533 fF

Most of the wiring capacitance sits on the two capacitors. 665 fF lies between miller and out, from
the fringe of the Miller plates and its straps, which adds about 4% to the Miller capacitor. 482 fF
lies between sink_gate and avss, in parallel with the filter capacitor, and 634 fF between avdd and
avss across the tap rings. first_stage carries 191 fF to avdd and 80 fF straight to out, against
the 10 fF of the estimate that the schematic held before the block was drawn.

The buffer_stability row of the same run, on the extracted buffer, gives 73.5, 73.0 and 73.6
degrees at tt, slow and fast, against at least 60.

A planted fault (``tests/faults/buffer_nulling_bypassed.patch``) moves the Miller capacitor's top
plate from miller to first_stage in the script and in the schematic alike. Applied to a copy of the
tree, the block still passed DRC and LVS, and buffer_stability read 30.6 degrees at slow.
