OTA gain low at fast with high res
==================================

What was seen
-------------

The OTA gain bench at the crossing of ff, 1.9 V and 70 C with high res and cap gave 75.5 dB with
the output at 0.9 V and 68.6 dB at 0.45 V, against the block limits of 80 and 70 dB. The same bench
at the fast corner (low res and cap) gives 81.6 dB. The runs were::

    signoff sim benches/crossings_blocks.toml ota_gain --corner fast_highcap --out build/crossings/ota_gain_fast_highcap

An operating point of the same deck, with the settings that signoff gives ngspice, showed each
mirror sink with 92 mV between drain and source (Vdsat 71 mV) at fast_highcap and 138 mV at fast,
while the currents and every other device stayed the same.

Cause
-----

Each sink carries about 0.9 uA through its 165 kOhm degeneration, so the high-res corner adds
about 45 mV to that drop. The nfet cascode gate is set by a replica and two long devices with no
resistor in the stack, so it stays where it was and the sink loses the whole 45 mV of its drain
voltage. At 70 C and ff the sink is then near the edge of saturation and its output resistance
falls by a factor of about 3.7 (its gds rises from 0.48 to 1.76 uS).

Fix
---

Not made yet. A cascode stack whose drop follows the degeneration resistors (or a smaller
degeneration at the cost of sink noise) would restore the margin, but it changes the drawn core.
The loop gain that the macro needs is still held over the range that Vout reaches at this
crossing, and the INL run before the bank repair gave 0.0095% of span there. The miss is listed in
the pending list with its figures.
