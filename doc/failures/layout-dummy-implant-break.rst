Implant gap beside the input pair dummies
=========================================

What was seen
-------------
With the dummy fingers of the input pair moved up to the active row, the KLayout deck reported
two nsdm.1 errors (nsdm spacing under 0.38 um), one at each end of the row. Magic's full rules
reported nothing.

Cause
-----
A dummy has its own diffusion, tied to avss, so that LVS can drop it. The break between the dummy
and the active diffusion was drawn at 0.3 um, just over the diffusion spacing, and each island
carried its own nsdm with a 0.13 um margin. That left two nsdm edges 0.04 um apart.

Fix
---
The transistor row draws nsdm (or psdm in a pfet row) across every such break, so the implant of
the dummy and of the active row is one shape. Both decks then reported no error.
