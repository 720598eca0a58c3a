Parasitic shift above the limit with a large OTA output load
=============================================================

What was seen
-------------

With the degenerated mirror sinks in place, an output load of about 8 pF of MIM capacitance
on the OTA (tail 1.0 uA, folding sources 1.25 uA) brought the noise down to 1.43 fF at tt
and 1.64 fF at fast. The parasitics bench at tt then gave a shift of 0.25% of span against
the specification's 0.2%, where it had given 0.095% before. The transfer bench at tt gave
an INL of 0.042% instead of 0.003%. The loop crossover in phase 2 with Cp1 = 10 pF fell from
96 kHz to 30 kHz at tt.

Cause
-----

Phase 2 settles more slowly, and the error left at the end of the half clock period grows
as Cp1 = 10 pF lowers the feedback factor. At Csen = 3.3 pF Vout moved by 1.3 mV as Cp1
went from 0 to 10 pF. A rerun with Gs
removed from the sensor model gave the same 0.25%, so the leak through Gs is not the cause.

Fix
---

The output load is about 6 pF, and the tail and folding currents were raised to 1.25 and
1.5 uA, so that crossover is 41 to 48 kHz over the corners. The parasitics bench gives
0.102% at tt, 0.125% at slow and 0.102% at fast, against 0.095%, 0.123% and 0.088% with the
previous OTA.
