Buffer input load on the OTA output
===================================

What was seen
-------------

After the buffer's noise redesign, the review of the buffer's input load measured 2.25 pF at the
buffer input from 10 to 100 kHz (an .ac probe of the schematic with its bias at tt), against 0.75 pF
for the buffer of the resistive-mode landing. With that buffer the INL at tt rose from 0.0080 to
0.0157% of span and the parasitic shift at fast from 0.137 to 0.177%. Those figures are the
review's. The buffer_input bench, run in a checkout of the tree before the repair, reads 2.397 pF on
that buffer's schematic and 2.557 pF drawn and extracted (``doc/buffer_input.rst``).

Cause
-----

The noise redesign tripled the first stage's current at the same gm/ID, and with it the input pair
(W = 900 um, L = 2 um a side). The pair's gate capacitance sits on the OTA output beside Cf, where
it loads the amplifier in phase 2 and takes part of the charge that Cf should hold.

Fix
---

The pair is W = 730 um at L = 0.5 um, sized for the Vgs of the former pair (0.272 V in the lvt
tables) rather than for its W/L, so the tail keeps its 0.1 V at an input of 0.45 V at ss, 1.7 V,
0 C. A 1.6 pF MIM on out replaces the gate capacitance that the feedback node no longer adds there,
and the sink-gate filter became seven segments and 14 pF (``doc/buffer_noise.rst``). The buffer
was drawn again in wide fingers (``doc/buffer_layout.rst``).

The first attempt met every target, so no second attempt was made. In the CI run of commit 640b7d5
the drawn buffer's input reads 0.708 pF at tt, the INL of the macro 0.0064, 0.0053 and 0.0077% of
span at tt, slow and fast, the parasitic shift 0.111, 0.113 and 0.138%, and the span over noise
73.1, 74.2 and 71.9 dB. The buffer's own noise reads 68.4, 61.4 and 78.5 uV rms with the CDS weight
and 68.3, 61.3 and 78.3 uV rms without it (``make buffer-noise``).
