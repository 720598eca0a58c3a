Drawn core
==========

romsi_core, the OTA with the CDS capacitor and its switches, is drawn by ``layout/romsi_core.py``, a
gdstk script that writes ``build/layout/romsi_core.gds``. You can draw it with ``make layout`` and
render the picture below with ``make layout-plot``, which needs KLayout's Python module
(``$PYTHON_EXE``). Every bench that holds the core simulates its extraction (capacitance only),
and the analog configuration ``signoff/romsi_core.toml`` holds its DRC, LVS and INL.

.. image:: romsi_core_layout.png
   :width: 100%

Floorplan
---------

The capacitors lie on the left: Ccds as a 2 x 2 array of 32 um units on one met3 bottom plate (N)
with their met4 top plates joined on g, and below it a second 2 x 2 array on an avss bottom plate
that holds the three units of the OTA output load and the 22 um tail-bias filter. A channel of
vertical met3 wires, one for each net, runs between the capacitors and the transistor rows. Each
transistor row sits in its own tap ring and carries a met2 track for each of its nets above and
below, which reaches its net's met3 wire with a via. Ports leave on met3 at the block edge, the
clocks at the top and every other port at the bottom, and each carries its label in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Matching as drawn
   * - input pair
     - 8 fingers each of 5 um by 4 um, common-centroid in the order ABBAABBA with each letter two
       fingers sharing a drain, a dummy finger on avss at each end and a substrate ring around it
   * - folding sources
     - one L = 4 um diffusion of 28 fingers, the pair interdigitated as ABBA ABBA ABBA, with the bias
       diode and the two feeds at the ends of the same diffusion
   * - pfet cascodes, nfet cascodes and sinks
     - each pair as four islands in the order ABBA, beside their replica and drop devices
   * - sink degeneration and cascode drop
     - 34 res_high_po strips of one size at a 2 um pitch in one substrate ring, with a dummy on avss
       at each end. The eight degeneration strips sit in the middle, the two sides interleaved as
       P M M P P M M P, and the 24 strips of the nfet cascode drop chain lie in two halves of 12 on
       either side of them
   * - switches
     - one pfet row and one nfet row (lvt where the circuit asks for it), with the g track between
       the supply and vref and the n track between vref and vexc, so that fb lies two tracks away
       from both

g and N run from the capacitors to the switches and the input pair on the side of the channel
nearest the capacitors, and the clock wires on the far side. A clock meets g or N only where its
met3 crosses their met2 at a right angle. The folding pair has no dummies of its own, because the
feed devices at the ends of its diffusion take that place. The cascode, sink and mirror pairs are
separate islands 2.5 um apart, not one diffusion.

The drop chain must track the degeneration over the res corners, so its strips have the
degeneration's width and length and share its row. Neighbouring chain strips are joined head to head
on met1, and only the link between the two halves (nstack_12) and the chain's top end (nstack_lower)
use met2 tracks.

Checks and extraction
---------------------

The figures below come from the CI run of commit 640b7d5 (``signoff run signoff/romsi_core.toml``
within ``make check``), which ended SIGNOFF PASS. Magic's full rules and the kit's KLayout deck
report no error, and the LVS match covers 77 devices and 17 ports. The extraction holds 95 MOS
devices.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area (romsi_core.area_um2)
     - 63491 um2
   * - wiring capacitance (romsi_core.wiring_fF)
     - 1845 fF

Most of the wiring capacitance is the MIM fringe that the kit's model leaves out: about 370 fF from
g to N beside the 4 x 1 pF of Ccds and 310 fF on out beside the output load. Between the nets that
set the gain, the extraction gives 1.7 fF from fb to g and 1.8 fF from n to out. The effect of that
coupling on the gain, and the track order that keeps it small, are described in
``doc/failures/layout-feedback-coupling.rst``.
