Drawn buffer
============

romsi_buffer, the Miller output buffer, is drawn by ``layout/romsi_buffer.py``, a gdstk script that
writes ``build/layout/romsi_buffer.gds``. You can draw it with ``make layout``. Every bench of the
models configuration that holds the buffer simulates its extraction (capacitance only), and the
analog configuration ``signoff/romsi_buffer.toml`` holds its DRC, LVS and the buffer_stability row.

Floorplan
---------

The block is 202.6 um wide and 305.9 um high. Three transistor rows lie one above the other: the
pfet row with the bias mirror, the pfet clamps with the second enable pfet, the mirror load and the
two drive halves, the lvt input pair with its dummies, and the nfet row with the tail, the sink
diode, the sinks and the power-down clamps. Contacted n-tap strips stand between the pfet islands,
so no pfet lies more than 15 um from a tap however tall its fingers. The sink gate filter, seven
100 um res_high_po segments, lies left of the routing channel, with the nulling and feedback
resistors below it. The Miller capacitor (88 um square), the filter capacitor (84 um square) and the
output capacitor (28 um square) lie one above the other to the right of the rows. Each row has its
own tap ring and a met2 track for each of its nets, which reaches its net's met3 column in the
channel. The six ports leave that channel on met3 at the bottom edge.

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
     - xinput_plus and xinput_minus as 91.25 um by 0.5 um fingers in one diffusion, eight a side,
       in two-finger units in the order ABBA repeated, with an avss dummy finger at each end, inside
       the row's substrate ring
   * - mirror load
     - xload_diode and xload_out as 105 um by 0.5 um fingers, eight a side, in two-finger units in
       the order ABBA repeated, in one diffusion
   * - second stage
     - xdrive1 to xdrive4 as two islands of ten 112 um fingers beside the load, at the load's finger
       size and current density; the twelve sinks as three 40 um fingers and the nine tail units as
       two 45 um fingers beside the sink diode, all of L = 2 um
   * - bias mirror
     - xbias_diode and xbias_mirror as one 10 um by 1 um finger each, side by side on one diffusion
   * - capacitors
     - the Miller capacitor with its met3 bottom plate on out and its top plate on miller, the filter
       capacitor with its bottom plate on avss, and the output capacitor with its top plate on out

Each finger is as wide as a gate contacted at one end allows while its poly resistance, estimated
from the sheet resistance, adds under 2% to the noise power of its device, so the extraction holds
71 MOS devices against the 371 of the buffer drawn in narrow fingers. The sink_gate track lies
between avss and the static nets of its row, away from out and tail, because a kick from either
settles only as fast as the sink gate filter.

The filter is placed away from the input pair, and the resistor tracks reach the channel over the
filter ring, inside its height, so they cross no other track. The straps of the filter capacitor
leave over its top edge and cross no plate of the Miller capacitor.

Checks and extraction
---------------------

The figures below come from the CI run of commit 640b7d5 (``signoff run signoff/romsi_buffer.toml``
within ``make check``), which ended SIGNOFF PASS. Magic's full rules and the kit's KLayout deck
report no error, and the LVS match covers 53 devices (as netgen merges parallel units) and 6 ports.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area (romsi_buffer.area_um2)
     - 61959 um2
   * - wiring capacitance (romsi_buffer.wiring_fF)
     - 3739 fF
   * - MOS devices in the extraction
     - 71

The largest wiring capacitances are 868 fF between avdd and avss across the tap rings, 667 fF
between miller and out, from the fringe of the Miller plates and their straps, and 663 fF between
sink_gate and avss, in parallel with the filter capacitor. first_stage carries 168 fF to avdd and
78 fF straight to out.

The buffer_stability row of the same run, on the extracted buffer, gives 82.8, 81.6 and 83.8
degrees at tt, slow and fast, against at least 60. Its buffer_input row reads 0.708 pF at tt,
against 0.660 pF on the schematic (``doc/buffer_input.rst``).

A planted fault (``tests/faults/buffer_nulling_bypassed.patch``, the fault fault_circuit of
``signoff/romsi_buffer.toml``) moves the Miller capacitor's top plate from miller to first_stage in
the script and in the schematic alike. In the same run the patched block still
matched in LVS, and buffer_stability read 40.05 to 41.33 degrees over tt, slow and fast.
