Drawn macro
===========

romsi_analog, the analog hard macro, is drawn by ``layout/romsi_analog.py``, a gdstk script that
reads the GDS of the seven drawn blocks, places them and joins them with hand-placed wires, and
writes ``build/layout/romsi_analog.gds``. It routes nothing by itself: every column and track is
placed by a line of the script. ``make layout`` draws the blocks, then the macro, and then runs
Magic's ``lef write`` (``layout/romsi_analog_lef.tcl``), which makes ``build/lef/romsi_analog.lef``
with the pins from the port labels and the rest of the metal as obstruction. The analog
configuration ``signoff/romsi_analog.toml`` holds the macro's DRC, LVS against
``cells/romsi_analog.spice``, the LEF check and the INL row on the whole extraction at every corner,
with the function rows of the models configuration beside it, so that a flat output cannot pass on
a clean INL.

Floorplan
---------

The macro is 605.21 um wide and 800.32 um high (484,362 um2). The blocks sit in three rows, with
lower left corners at (x, y) in um:

.. list-table::
   :header-rows: 1

   * - Row
     - Blocks
   * - bottom, tops aligned at 317.7
     - romsi_cref_bank (38.00, 112.02), romsi_cf_bank (169.44, 34.50), romsi_cres (338.74, 85.34)
   * - middle, on one line
     - romsi_core (38.00, 354.74), romsi_bias (306.45, 354.74), romsi_buffer (397.63, 354.74)
   * - top
     - romsi_clkgen (80.47, 625.90), centred over the core's clock pins

Horizontal wires run on met4 in four channels and vertical ones on met3, so two nets cross only at
right angles on different metals, with via3 cuts where a column meets its own track. A signal track
is 0.5 um wide, a supply track 1.5 um, padtop 3 um, and the tracks of a channel are 1.5 um apart.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Channel
     - Tracks, lowest first
   * - bank, below the banks
     - clk2_b, clk2, clk1_b, clk1, mode, dvss, dvdd, avss, avdd, vexc, vref, out
   * - middle, between the banks and the core row
     - avss, n, avss, padtop, vref, vexc, out, vout, avdd, en, ib_buf, ib_ota
   * - clock, between the core and the clock generator
     - ground, excite_b, excite, clk1a_b, clk1a, clk1_b, clk1, clk2_b, clk2
   * - upper, above the clock generator
     - mode, dvss, dvdd

A bundle of met3 risers at the left edge joins the channels: the four bank clocks from the bank
channel to the clock channel, mode, dvss and dvdd to the upper channel, and avss, out, vexc, vref
and avdd to the middle channel. The clock risers lie outermost, and the static lines lie between
them and the analog risers. The Cf bank's and Cres's n pins face each other across the 6 um gap
between the two arrays, and a met3 bar and one column in that gap take n up to the middle channel.

What the wiring keeps apart
---------------------------

- Node N (the n track, ending at the padbot pin) runs in the middle channel between two avss
  tracks that reach as far as it does, with padtop beyond the upper one. No clock track enters the
  middle channel, and no clock column crosses it. The macro's extraction puts the same coupling
  between N and each clock net as the seven blocks' own extractions do (at most 0.19 fF, to the
  ground phase of the clock generator), so the wiring between the blocks adds none.
- vref and vexc run on separate tracks in both channels and leave on separate bottom-edge pins.
- padtop is 3 um wide from the core to its pin, for the excitation current into 52 pF.
- avdd, avss, dvdd and dvss are separate straps with separate pins. The dvss rings carry the 81/53
  marker, so the macro's LVS keeps dvss apart from avss in the shared substrate.
- The code pins of the banks run straight down to the bottom edge under their own bank and cross
  no other wire.

The pin map, with each pin's edge, layer and position, is in the datasheet.

Checks and extraction
---------------------

These figures come from ``signoff run signoff/romsi_analog.toml`` in the CI run that the README's
Results section names, which ended SIGNOFF PASS. Magic's full rules and the
kit's KLayout deck report no error, the LVS match covers 813 devices and 27 ports, and the LEF
check finds 27 pins, no metal outside a pin or obstruction, and a size of 605.21 by 800.32 um. The
extraction holds 546 MOS fingers, 425 MIM units and 53 resistor segments, and 12.82 pF of wiring
capacitance, 1.38 pF more than the seven blocks' extractions (11.44 pF together).

Wiring between the blocks
-------------------------

``tools/wire_loads.py`` writes ``benches/romsi_wire_loads.spice`` from the extractions (``make
wire-loads``, which CI runs and compares with the committed file). For each net that joins leaf
ports it takes the net's capacitance in the macro's extraction and subtracts that of the same ports
in the leaves' extractions, and writes the rest as one capacitor to avss, or to dvss for a clock,
code or control net. Nets inside the macro are reached by their hierarchical names (for example
``xmacro.clk1``). The largest are:

.. list-table::
   :header-rows: 1

   * - Net
     - Macro, fF
     - Leaves, fF
     - Wiring, fF
   * - clk1_b
     - 340.0
     - 178.9
     - 161.0
   * - clk2
     - 180.5
     - 23.6
     - 156.9
   * - clk1
     - 210.2
     - 54.1
     - 156.1
   * - mode
     - 210.4
     - 65.2
     - 145.2
   * - clk2_b
     - 325.8
     - 184.5
     - 141.4
   * - vref
     - 291.8
     - 194.5
     - 97.3
   * - out
     - 573.4
     - 483.1
     - 90.3
   * - vexc
     - 160.2
     - 82.1
     - 78.0
   * - padbot (node N)
     - 666.5
     - 595.3
     - 71.1
   * - padtop
     - 95.0
     - 40.5
     - 54.5

The four bank clocks and mode are the longest wires, from the clock generator down the left edge
to the banks. N gains 71.1 fF, almost all to the avss shields, against the 10 pF of Cp1 that the
specification allows on padbot.

Before the macro was drawn, cells/romsi_analog.spice held estimates of these loads, which the
measured wiring now replaces:

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate, fF
     - Measured, fF
   * - padbot (node N)
     - 50, from the banks and Cres
     - 71.1
   * - out
     - 30
     - 90.3
   * - clk1
     - 20
     - 156.1
   * - clk2
     - 20
     - 156.9
   * - mode
     - 10
     - 145.2
   * - vres
     - 20
     - 10.2

The clock generator's own bench loads clk1, clk1_b, clk2 and clk2_b with 0.5 pF each. In the macro
these nets carry 180 to 340 fF of extracted wiring, the blocks' own included, and the gates of the
switches, which the extraction does not count. The clock phases were therefore also measured inside
the whole extracted macro, from the deck of the macro's transfer bench shortened to 0.75 ms, with
the same half-supply crossings as the clock generator's bench, in the first clock period after 0.6
ms (run by hand with ngspice in copies of the run folders of ``signoff run
signoff/romsi_analog.toml``, whose edited decks are not part of the project):

.. list-table::
   :header-rows: 1

   * - Figure, ns
     - tt
     - slow
     - fast
     - Clock generator bench in the CI run, slow and fast
     - Limit
   * - clk1 falling to clk2 rising
     - 125.9
     - 158.7
     - 107.4
     - 161.5, 108.2
     - 50 to 200
   * - clk2 falling to clk1 rising
     - 122.9
     - 154.2
     - 105.2
     - 156.6, 105.6
     - 50 to 200
   * - clk1a lead over clk1
     - 104.6
     - 130.5
     - 90.1
     - 131.5, 90.4
     - 20 to 200
   * - ground falling to excite rising
     - 127.8
     - 161.1
     - 109.0
     - 163.0, 109.4
     - 50 to 200

In the macro the gaps are 1 to 3 ns shorter than on the bench, and the clk1 rising edge takes
1.99 ns from 10 to 90% at tt against 4.42 ns on the bench, so the bench's loads are the heavier.
Every clk1 and clk2 edge in the macro takes 0.9 to 2.7 ns. The same tt run shows the core's
out flat to within 0.1 mV over the last 5 us of each phase 2, before the sample 0.3 us ahead of the
edge, vout following it within 0.1 mV, and padbot held at 0.900 V in both phases.

Whole extraction against leaves and wiring
------------------------------------------

signoff takes a listed parent's layout in place of its children's. A run of the models configuration
with romsi_analog added to its cells and keyed to its layout, and the wiring include taken out of
its transfer deck, in a copy of the circuits, benches and layout of commit 0e5edc8 (``signoff sim
signoff/romsi.toml transfer buffer_loop startup ota_loop --corner tt -j 4``), gave:

.. list-table::
   :header-rows: 1

   * - Bench
     - Netlists simulated
     - Row
   * - transfer
     - the whole extraction of romsi_analog
     - inl not measured, because the row names romsi_core and the bench holds romsi_analog alone
   * - ota_loop
     - the extractions of romsi_bias, romsi_core, romsi_cref_bank, romsi_cf_bank and romsi_buffer
     - ota_stability measured
   * - buffer_loop
     - the extractions of romsi_bias and romsi_buffer
     - buffer_stability measured
   * - startup
     - the extraction of romsi_bias
     - bias_startup measured

So the models configuration keeps the seven leaves listed and the macro out, and its converting
decks include the measured wiring. ``signoff/romsi_analog.toml`` simulates the whole extraction with
a deck (``benches/transfer_drawn.sp``) that adds no wiring. Run side by side at tt on one thread,
each by ``signoff sim CONFIG transfer --corner tt -j 1``:

.. list-table::
   :header-rows: 1

   * - Netlists
     - CPU s
     - inl_pct
     - csen_error_ff
     - gain_error_pct
   * - whole macro extraction (``signoff/romsi_analog.toml``)
     - 142.5
     - 0.00690
     - 11.64
     - -0.4876
   * - leaf extractions and measured wiring (``signoff/romsi.toml``)
     - 100.6
     - 0.00608
     - 11.61
     - -0.4869
   * - macro schematic, no wiring (``signoff/romsi_analog.toml --schematic``)
     - 68.4
     - 0.00337
     - 136.2
     - 4.129

The two drawn runs agree within 0.0009% of span in INL and 0.03 fF in the recovered Csen. The
schematic run misses the function rows, because the banks' units are sized for their extracted
capacitance. The CPU time is the user time of each command, which includes signoff's extraction
and LVS of what the run holds.

What was not run
----------------

- The macro is extracted with capacitance only, and no wire resistance.
- Only the transfer bench simulates the whole extraction. The other benches hold the leaves with
  the wiring as capacitance to ground, so the coupling between two wires between blocks is not
  simulated as coupling.
- The macro was not checked for antenna or density rules.
