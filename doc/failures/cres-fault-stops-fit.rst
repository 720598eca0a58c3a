Swapped Cres phases stop the fit instead of failing a row
=========================================================

What was seen
-------------

With the bottom-plate switches of Cres exchanged (``tests/faults/cres_phases_swapped.patch``) the
Cres bench read 1.64e-17 F with mode low and 7.6e-20 F with mode high in phase 1. The fit in
``benches/measure.py bank`` refused a capacitance that falls with the code, so every row of that
run had no value. signoff takes a run that fails as no catch, so the capacitance row cannot catch
this fault.

Cause
-----

With the gates exchanged, mode low puts the bottom plate on vres, and the top plate follows it
a little through the resistance of the vref hold, so a trace of it reaches n through the open
select. Mode high puts the bottom plate on vref in phase 1, so nothing at all reaches n. Which of
the two tiny readings is larger depends on the devices and not on the fault.

Fix
---

The switch rows of ``signoff/romsi_cres.toml`` read a second run of the same deck without the fit
(bench romsi_cres_switch). The deck also reads Cres with mode high in phase 2, where the bottom
plate must sit on vref, and the cres_phase2 row holds that to at most 3 fF. The fault entry names
that row, which reads all of Cres (2639 to 3385 fF) with the fault.
