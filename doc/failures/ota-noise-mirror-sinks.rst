Input-referred noise above the limit from the OTA mirror sinks
===============================================================

What was seen
-------------

The noise bench (signoff sim signoff/romsi.toml noise) gave 2.46 fF rms at tt, 2.13 fF at
slow and 2.87 fF at fast against the specification's 2 fF at Cp1 = 10 pF. At tt the noise
held on Ccds in phase 1 reached the output as 407 uV rms and the phase-2 output noise was
377 uV.

A .noise run of the same deck with per-device output (a points-per-summary argument on the
noise command), weighted with the same 1 - cos(2 pi f Td) function, split the phase-1 part
at tt as follows. The two nfet mirror sinks gave 48% of it, half thermal and half flicker
noise. The input pair gave 31%, also half flicker noise. The two folding sources gave 15%.
In phase 2 the sinks gave 35%, the input pair 22% and the folding sources about 9%. Most
of the rest came from the buffer and its bias current.

Cause
-----

Each sink carried 0.75 uA at gm/ID 22, so its gm was larger than that of an input device
(0.5 uA at gm/ID 24), and its current noise reached the output unattenuated. The CDS removes
flicker noise only below about 5 kHz (Td = 33 us), so the flicker noise of the 12 um2 sinks
and of the 10 um2 input devices counted up to the loop bandwidth. The OTA in unity gain also
had only about 6 pF of load in phase 1, and that noise returns to the output times the
noise gain of 4.5.

Fix
---

Each sink now sits on about 165 kOhm of res_high_po (0.15 V), which divides its own noise
power by about 18. A second long nfet in the cascode gate stack keeps 0.11 to 0.14 V
across the sinks. The input devices are W = 40 um, L = 4 um, the folding sources and their
bias diode are L = 4 um, and about 6 pF of MIM capacitance on the output limits the
phase-1 bandwidth. Tail and folding currents were raised from 1.0 and 1.25 uA to 1.25 and
1.5 uA so that phase 2 still settles with the larger load (see the note on the parasitic
shift with a large OTA output load). About 1 pF on the tail bias filters tail noise, which
the degenerated mirror no longer cancels at high frequency.

The noise bench then gave 1.43 fF at tt, 1.27 fF at slow and 1.64 fF at fast. At fast the
buffer and its bias current give about 250 uV of the 285 uV of phase-2 output noise, and
that is now the largest part left. The OTA draws 3.9 uA instead of 3.4 uA.
