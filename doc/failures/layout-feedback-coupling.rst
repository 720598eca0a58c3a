Wiring from fb to g adds to Cf
==============================

What was seen
-------------

The first extraction of the drawn core moved the transfer at tt from a gain error of -0.30% on the
schematic to -0.72%, and the largest Csen recovery error from 9.9 to 15.2 fF. Both rows were still
met, and the INL stayed under 0.01% of span. The runs were::

    signoff sim signoff/romsi.toml transfer --corner tt --out build/work/transfer/x_transfer

Taking the six extracted capacitors between g or n and out, fb or padtop out of that run's netlist
gave back the schematic's span (0.5831 V against 0.5807 V), while taking out every other wiring
capacitor changed almost nothing. The largest of the six was 4.3 fF from fb to g.

Cause
-----

In both switch rows the met2 tracks of g and fb lay side by side at a 1 um pitch. In phase 2 the
loop holds g still, so a coupling Cc from fb (joined to out) to g makes N move by -Cc / Ccds for
each volt at out. All of the capacitance on N, about 26 pF with Ccds, then adds to Cf, so 4.3 fF of
wiring behaved like 14 fF of feedback capacitance, 0.35% of the 4 pF Cf. Coupling from n to out
adds to Cf one for one.

Fix
---

The switch rows now order their tracks so that g lies between the supply and vref, and n between
vref and vexc, with fb on the far side. The extraction gives 1.7 fF from fb to g (mostly the
switch's own contact stubs) and 0.26 fF from fb to n. The same bench now gives a gain error of
-0.52% and a Csen error of 12.5 fF (``--out build/work/transfer/x3_transfer``).
