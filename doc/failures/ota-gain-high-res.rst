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

The second long device of the nfet cascode stack was replaced by a chain of 24 res_high_po
segments (w = 0.35 um, l = 41 um, the degeneration's own segment), so the stack is now the
replica, one long device (W = 0.42 um, L = 18 um) and the chain. The chain carries the stack's
125 nA, a seventh of the current of a sink, and drops 0.10 to 0.16 V over the corners, about 0.86
of the degeneration drop at each of them. The cascode gate therefore rises with the degeneration at
high res, and each sink keeps 154 to 168 mV between drain and source at every corner and crossing
(92 mV before at fast_highcap). The chain runs at a seventh of the degeneration's current
density. The kit's res_high_po model has no voltage coefficient, so the two track in simulation
all the same, and matching the density would take another 0.75 uA in the stack.

The segment count and the length of the long device were chosen from a sweep of copies of the
deck that signoff writes for ``benches/ota_gain.sp`` at each corner, with the candidate OTA
included in place of the cell. Those copies are not kept. More segments raise the sink's drain
voltage but take it from the nfet cascode at out = 0.45 V, which at high res then comes close to
the edge of saturation:

.. list-table::
   :header-rows: 1

   * - Segments, long device L
     - fast_highcap, 0.9 V
     - fast_highcap, 0.45 to 1.26 V
     - fast_lowsupply, 0.9 V
   * - 20, 18 um
     - 82.0 dB
     - 74.0 dB
     - 81.1 dB
   * - 24, 18 um (drawn)
     - 83.8 dB
     - 73.6 dB
     - 82.2 dB
   * - 28, 18 um
     - 84.8 dB
     - 70.2 dB
     - 82.8 dB
   * - 28, 14 um
     - 83.9 dB
     - 73.3 dB
     - 82.0 dB

An L of 20 um on the long device needed gmin stepping fallbacks at slow and slow_lowcap, and no
model bin covers 22 um at that width, so 18 um was kept. The change was made once and meets every
limit, so no further attempt was needed. With the drawn chain the block bench gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow_lowcap
     - fast_highcap
     - fast_lowsupply
   * - a0_mid_db (80 dB or more)
     - 84.4
     - 84.6
     - 83.4
     - 84.1
     - 83.8
     - 82.2
   * - a0_min_db (70 dB or more)
     - 80.4
     - 80.1
     - 77.8
     - 79.8
     - 73.6
     - 76.9

The runs were::

    signoff sim benches/blocks.toml ota_gain --corner CORNER --out build/ota_gain/CORNER
    signoff sim benches/crossings_blocks.toml ota_gain --corner CORNER --out build/crossings/ota_gain_CORNER

with CORNER one of tt, slow and fast for the first and of the three crossings for the second.
The extracted core with the drawn chain gives an OTA phase margin of 85.6, 84.9 and 85.3 degrees
at tt, slow and fast (``signoff sim signoff/romsi.toml ota_loop --corner CORNER``) and an input
noise of 1.62 fF rms at fast (``noise``), the same as before. The stack current is unchanged, and
the new nodes of the chain sit on resistors to avss, so they are defined in power-down. The
``powerdown`` bench gives 1.01 nA at fast and the ``power`` bench 13.08 uW at tt.
