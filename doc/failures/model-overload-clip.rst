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
   tt (``signoff sim signoff/romsi.toml model --corner tt``) gave 0.0997 V against 0.1409 V of the transistors, 41.2 mV,
   against the 5 mV of the project's overload row. The high side agreed within 0.4 mV, because there
   the buffer's own swing (1.59 V) is reached first.
2. A run of ``benches/overload.sp`` at tt with out saved showed out at 0.131 V and N 22 mV above
   vref at the sample, where the loop run had out at 0.102 V with N 43 mV above vref. Near the low
   rail the OTA loses gain, so where out ends depends on how far N is pushed. The buffer's DC sweep
   gives 0.129 V for an input of 0.131 V, but vout was 0.141 V, because the buffer, whose tail has
   little headroom at that input, is still settling when phase 2 ends.
3. The loop run was given the loading of a 6 pF sensor at Cref 2 pF (4 pF more on N) and a charge
   that asks for 0 V, and for 1.8 V on the high side, with out and vout read together at the end of
   phase 2. The model bench gave 1.6 mV at tt, but 22.4 mV at slow, because the loop run's ideal
   capacitors do not follow the MIM corner, so N was not pushed as far as in the macro.

Cause
-----
Neither limit is static. The low end of a deep overload is set by the OTA's gain near its rail at
the N excursion that the sensor causes, and by the buffer's settling within phase 2.

Fix
---
A block run of its own, swing, holds the charge amplifier with both banks at Cf code 15, the
buffer and the bias, driven by ideal phase sources. A 6 pF sensor at Cref code 80, and 0.7 pF at
code 255, is stepped by 0.9 V into N with Cp1 = 10 pF, and out and vout are read at the moment the
macro samples. swing_low and swing_headroom come from that vout, with the banks at their corner
values. The model bench (``signoff sim signoff/romsi.toml model --corner CORNER``) then gave
0.68 mV at tt and 1.517 mV at slow (0.2177 V from the model against 0.2192 V from the transistors
on the low side), against the 5 mV of the project's overload row. An overload other than these two
ends somewhat off the clip level, which the model does not follow, and the model README says so.
