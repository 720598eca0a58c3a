Model gain terms of the charge amplifier
========================================

What was seen
-------------
With the unit capacitances of the bank runs alone, the model's transfer at tt lay 0.40 mV above
the transistors at Csen 0.7 pF and 2.70 mV below them at 3.3 pF, a gain error of -0.53% (transfer
samples of ``build/plots/transfer/tt``). The OTA gain taken with Sfb closed was 6965, which accounts
for 0.07% of it.

Runs of the macro at 0.7 and 3.3 pF with and without Gs (``build/model/dev/diag``) showed two
causes. Gs moved Vout by -0.18 and +1.17 mV, where the float time before padtop rises gives
+0.57 mV at both. N in phase 2 moved by 0.215 mV over the sweep, a gain of 2713 from N to out,
while g moved by a third of that. With a loop run on the Cf bank added, 0.36 mV was still left as a
gain error of -0.12%.

Cause
-----
In phase 2 the charge step of the sensor lifts N until the loop settles, and Gs drains charge for
that time in proportion to the output step. It acts as Gs x Tloop across Cf, with Tloop about
0.9 us.

With Sfb open, the couplings from g to fb and out (1.9 fF) carry charge onto g, which the loop holds
still, so N moves by that charge over Ccds. The gain from N to out in phase 2 is therefore lower
than with Sfb closed, and the charge adds to Cf. The coupling from n to out and fb (2.1 fF) adds to
Cf one for one, about 4 fF in all.

Fix
---
The loop run places the core around an ideal 4 pF Cf with a known charge step, so that it measures
the gain from N to out in phase 2, the loop time, and the core's feedback capacitance apart from the
Cf bank. The model takes the three as ota_gain, loop_time and feedback_parasitic. The model bench
then gives 0.086 mV at tt (``build/model/tt``).
