Buffer systematic offset
========================

What was seen
-------------
With loads of W 400 um at 375 nA and a second stage of the same W at 1.5 uA, the output sat
0.93 mV below the input at 0.9 V at tt in an operating point without mismatch.

Cause
-----
The second stage ran at four times the current density of the mirror load, so it needed about
60 mV more Vsg than the load gives. The first stage can only supply that step by unbalancing its
input by the step over its gain of about 36 dB.

Fix
---
The second stage (xdrive1 and xdrive2, together W 1120 um) runs at the current density of the loads
(W 280 um). The systematic offset is below 0.1 mV at tt and fast, and 0.13 mV at input 1.26 V at
slow, where the pair is closest to the edge of saturation.
