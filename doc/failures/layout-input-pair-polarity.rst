Input pair polarity in the drawn core
=====================================

What was seen
-------------
The first complete drawing of romsi_core extracted with every device and port in place, but the
match failed with the folding nodes wired differently: the layout's two folding nets could not be
paired with xota/fold_plus and xota/fold_minus.

Cause
-----
The core connects vref to the OTA's inp and g to its inn. The drawing gave the fingers on the
fold_plus side the gate g and those on the fold_minus side the gate vref, so the pair was mirrored
against the cascodes and the nfet mirror, which were drawn by drain name.

Fix
---
The fingers whose drains are on fold_plus now take vref, and those on fold_minus take g. The
common-centroid order of the row did not change. The match then passed with 52 devices and 16
ports.
