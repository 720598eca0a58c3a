Bias current spread
===================

What was seen
-------------
With both pins loaded by a diode-connected pfet at avdd, the startup bench reads a final output
current of 240 nA at tt, 198 nA at slow and 308 nA at fast. Against the 250 nA design value that
is -21% and +23%, a little outside the +/-20% aimed for.

Cause
-----
The core runs near weak inversion, where its current is about n Ut ln(8) / R. From slow to fast the
absolute temperature rises by 26% and res_high_po falls by about 25%, and both raise the current.
The resistor's own temperature coefficient of +0.05%/K takes back only a few percent.

Fix
---
None. The resistor is centred so that slow and fast lie nearly symmetric about 250 nA. The
transconductance that the beta multiplier sets, which is what the OTA and the buffer need, varies
far less than the current, because it follows 1/R alone.
