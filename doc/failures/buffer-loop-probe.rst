Buffer loop gain from the closed-loop response
==============================================

What was seen
-------------
The feedback of the buffer is tied inside the cell, so the first loop-gain estimate took the
closed-loop response H from input to output and computed H / (1 - H). At tt it gave 55.0, 56.3 and
56.9 degrees at input 0.45, 0.9 and 1.26 V, while a Tian probe on a scratch copy of the cell with
the inverting input brought out to a pin gave 52.6, 53.5 and 54.1 degrees.

Cause
-----
H / (1 - H) equals the loop gain only if both inputs reach the output with the same transfer. The
signal of the gate on the first-stage output side reaches the output directly, and that of the gate
on the diode side passes the pole of the mirror. The estimate misses part of the mirror's phase.

Fix
---
The feedback runs through a 1 kOhm res_high_po (xfeedback) to an inner node, feedback. The
buffer_loop bench places a Tian probe across that resistor. The probe's 0 V source shorts the
resistor, whose current then circulates through the probe alone, so the node voltages are those of
a clean break with the loading kept. At tt the bench agrees with the opened copy within 0.2 degrees.
