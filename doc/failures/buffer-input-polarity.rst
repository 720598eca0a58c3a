Buffer input polarity
=====================

What was seen
-------------
In the first scratch netlist of the buffer the input pin drove the pair transistor on the diode
side of the pfet mirror. With the input at 0.9 V at tt, the operating point put the first-stage
output at avdd and the buffer output at 1 uV.

Cause
-----
Through the mirror, the gate on the diode side raises the first-stage output, and the pfet second
stage inverts that, so this gate is the inverting input. Tied to the output, the other gate closed
a positive loop, which latched the output at avss.

Fix
---
The input pin drives the pair transistor on the first-stage output side (xinput_plus) and the
feedback node drives the one on the diode side (xinput_minus). The output then follows the input
within 0.1 mV at tt.
