Buffer phase margin
===================

What was seen
-------------
The first sizing had an input pair of W 200 um, loads of W 400 um, a second stage of W 400 um,
a 2.9 pF Miller capacitor and a 50 kOhm nulling resistor. A Tian probe gave a phase margin of 52.6
to 54.1 degrees at tt over input common mode 0.45 to 1.26 V. With 20 kOhm it fell to 39.5 degrees.
After the pair grew to W 300 um with a 100 kOhm resistor, the margin was 51.8 degrees at fast and
46.8 degrees at ss with low cap, 1.7 V and 0 C.

Cause
-----
The unity-gain frequency was 500 kHz to 1 MHz, too close to the output pole of 2 pF and to the
pole of the large mirror load. A small nulling resistor leaves the Miller zero in the right half
plane, and a large one moves the zero so low that the unity-gain frequency rises with it.

Fix
---
The Miller capacitor is 4.4 pF and the nulling resistor 90 kOhm. The buffer_loop bench gives
75.4 degrees at tt, 77.5 at slow and 70.7 at fast, and a scratch run of the same deck gives 63.7
degrees at ss with low cap, 1.7 V and 0 C. A 0.45 V step settles to 0.01% in 5.8 us at tt and
7.8 us at slow.
