OTA output starved during the phase-2 step
==========================================

What was seen
-------------

The first whole-circuit run at tt (Csen 0.7 pF, Cp1 10 pF, Cp2 50 pF, real clock generator,
banks and bias) left node N 80 mV below vref through most of phase 2, and Vout rose by only
3 mV/us, so the sample at the end of phase 2 was 0.92 V against 1.19 V. Device currents at
180 us showed 10 nA in the output cascode while the folding source carried 600 nA.

Cause
-----

The tail carried 1.25 uA and each folding source 875 nA. When the phase-2 step pulls the
inverting input 80 mV low, the other input device takes the whole tail, its folding node
collapses and the tail current left over flows through the inverting device, which takes
nearly all of the output branch's folding current. The output then slews with the difference
of the two, a few nA. Small-signal benches (gain, phase margin) cannot show this.

Fix
---

Each folding source now carries 1.25 uA against a 1.0 uA tail, so the output can source or
sink about 1 uA in either slew direction, and the cascode and mirror devices were widened
three times to keep their current density. Vout now settles to 1.1936 V within 4 us of
phase 2 in the same run. The OTA draws about 4 uA instead of 2.5 uA.
