OTA cascode bias with no operating point at slow
================================================

What was seen
-------------

The nfet cascode gate of the OTA comes from a stack of a replica cascode over a long
nfet (XMncascode_drop). With that nfet at W = 0.42 um and L = 20 um, an operating point
of the OTA alone in unity gain, with 250 nA drawn from ib, ended with every node at NaN
at the slow corner (ss, 1.7 V, 0 C). ngspice reported that the transient fallback of the
operating point failed with its time step too small. The same netlist converged at tt and
fast, and the device alone converged at slow.

Cause
-----

The cause was not found. The long nfet alone converges at slow with 0 V and with 0.8 V
on its gate, so the failure lies in the operating-point search of the whole stack and
not in the device model.

Fix
---

XMncascode_drop is L = 18 um. It converges at every corner and still puts 0.17 to 0.19 V
across the mirror sinks, which is enough for an output swing down to 0.45 V.
