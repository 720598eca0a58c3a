Macro supply columns shorted dvdd to dvss
=========================================

What was seen
-------------

The first macro drawn by ``layout/romsi_analog.py`` failed its LVS in ``signoff run
signoff/romsi_analog.toml --only drc,lvs,pex,lef``: netgen found dvdd and dvss as one net, and
Magic's DRC reported via3 enclosure errors at the upper ends of the riser columns. Those run
folders were not kept.

Cause
-----

The clock generator brings dvdd and dvss out on met3 pins 1.0 um wide whose centres lie 1.5 um
apart. The macro ran a column of the supply track width, 1.5 um, from each of them, so the
two columns touched along their whole length and joined the two supplies. The via3 errors came from
risers that stopped at the centre line of a 1.5 um supply track, so the last via3 cuts lay closer
to the column's end than the met3 enclosure rule allows.

Fix
---

A column that leaves a block's supply pin takes the pin width (1.0 um), and only the risers of the
channel straps take the track width. Each riser runs on to the far edge of its track, half the
track width past its centre line, so every via3 cut is enclosed. The macro then passed DRC, LVS
(813 devices and 27 ports), the extraction and the LEF check.
