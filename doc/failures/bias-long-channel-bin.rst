Bias start-up with 20 um devices
================================

What was seen
-------------
The first bias drew its cascode gate from a single diode of W 0.42 um and L 20 um, and its
start-up pull-up from four pfets of L 20 um. The startup bench ran at tt and fast, but at slow
ngspice stopped with "Transient op failed, timestep too small" after a singular matrix at the
drain of that diode.

Cause
-----
A one-device deck at ss shows the kit's BSIM4 parameter check failing with "Pclm is not positive"
for nfet_01v8 and pfet_01v8 at W 0.42 um and L 20 um. The same check fails at ff for pfet_01v8 at
W 7 um and L 8, 10 and 20 um. Every failing size lies in the model bin for L from 8 to 20 um.

Fix
---
No device in the bias or the buffer is longer than 6 um. The cascode gate diode is three nfets of
L 6 um in series and the pull-up chain is four pfets of L 6 um. The startup bench then runs at
every corner.
