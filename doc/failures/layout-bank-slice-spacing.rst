Neighbouring switch slices of the Cref bank
===========================================

What was seen
-------------

The first complete drawing of the Cref bank failed DRC in two places. Magic and KLayout reported
nwell.2a (and Magic hvi.5) between the dvdd rows of neighbouring switch slices, and KLayout
reported via.2 on four gate tracks of the select slices.

Cause
-----

Each switch slice sits under its channel, and over the narrow channels the slices lie 13.2 um
apart. The nwells of the dvdd rows, each drawn round its own tap ring, were then 0.3 um apart,
under the 1.27 um spacing of separate wells. The cref lines rise on met1 at the channel's route
slots and end with a via1 on a gate track of the select slice, and in four slices a gate pin of the
row, which also lands on that track with a via1, lay within 0.17 um of it.

Fix
---

The dvdd wells of all switch slices are joined into one nwell. Each select row is moved from the
centre of its channel by the least step that keeps every gate pin 0.7 um from both cref lines.
