CDS switches too weak at 0.9 V at slow
======================================

What was seen
-------------

The first sizing of the excitation switch Sx used a standard nfet_01v8 and pfet_01v8
transmission gate at L = 0.15 um. Its on resistance, taken from an operating point with
0.9 V on one side and 10 mV across it, was 12 kOhm for 6 um and 6 um and 6.3 kOhm for
10 um and 10 um at slow (ss, 1.7 V, 0 C). The specification's limit is 2.7 kOhm. The same
gate at tt gave 1.1 kOhm for 6 um and 6 um. A minimum gate (0.42 um and 0.42 um), as first
drawn for the bottom-plate switch, gave 411 kOhm at slow, so that N would settle with a
time constant near 10 us against a 33 us phase.

Cause
-----

At 1.7 V and 0 C the nfet passing 0.9 V sees 0.8 V of gate drive, and its threshold with
0.9 V of source-to-bulk voltage leaves little of it. The pfet, with 0.9 V of gate drive,
is no better: 4 um alone measured 119 kOhm at slow.

Fix
---

Every switch that passes 0.9 V in romsi_cds has an nfet_01v8_lvt device. Sx to vexc is
7 um of lvt nfet with a 1 um pfet, 1.7 kOhm at slow. The bottom-plate switch is 1 um of
each (26 kOhm at slow), and the feedback switch 2 um of each (9 kOhm at slow). The
standard transmission gates of the capacitor banks that pass vref or out are as weak and
are worth the same check.
