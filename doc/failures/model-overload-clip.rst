Model output in a deep overload
===============================

What was seen
-------------
At Cref 80, Cf 15 and tt, a 6 pF sensor asks for 0 V. The transistors gave 0.141 V there, but the
model gave 0.006 V and called the sample valid, with a recovered Csen of 5.97 pF. The model clipped
vout only at the lowest output of the buffer's own DC sweep, which follows its input almost to
avss.

Attempts
--------
1. The OTA's phase-2 limits were taken from two overload steps of the loop run (charge asking for
   1 V beyond vref each way), and the buffer's DC sweep was read at those levels. The model bench at
   tt (``build/work/lead/model_tt``) gave 0.0997 V against 0.1409 V of the transistors, 41.2 mV,
   against the 5 mV of the project's overload row. The high side agreed within 0.4 mV, because there
   the buffer's own swing (1.59 V) is reached first.
2. A run of ``benches/overload.sp`` at tt with out saved showed out at 0.131 V and N 22 mV above
   vref at the sample, where the loop run had out at 0.102 V with N 43 mV above vref. Near the low
   rail the OTA loses gain, so where out ends depends on how far N is pushed. The buffer's DC sweep
   gives 0.129 V for an input of 0.131 V, but vout was 0.141 V, because the buffer, whose tail has
   little headroom at that input, is still settling when phase 2 ends.

Cause
-----
Neither limit is static. The low end of a deep overload is set by the OTA's gain near its rail at
the N excursion that the sensor causes, and by the buffer's settling within phase 2.

Fix
---
The loop run gives its overload steps the loading of a 6 pF sensor at Cref 2 pF (4 pF more on N)
and a charge that asks for 0 V, and for 1.8 V on the high side, and reads out and vout together at
the end of phase 2. swing_low and swing_headroom come from that vout. The model bench at tt then
gave 0.1432 V against 0.1448 V of the transistors and 1.5899 V against 1.5912 V on the high side,
1.6 mV at worst (``build/work/lead/model_tt``). A deeper overload than the row's ends somewhat lower
than swing_low, which the model does not follow, and the model README says so.
