Resistive sweep stepped one cycle late
======================================

What was seen
-------------
The first run of ``make resistive-sweep`` reported an INL of 8.28% of span and a gain error near
-9% at tt, slow and fast alike. The samples at edges 8 and 9 both read 0.603 V, and every later
sample read the ideal Vout of the Rsen value before its own, so the last one gave 1.114 V at
1.3 MOhm against 1.2 V.

Cause
-----
The deck changed Rsen in the phase 2 that ends at the edge taking the sample. That conversion
already holds the vres sampled at the end of the phase 1 before it, so each value reached Vout one
cycle late. The 15 kHz resistive bench has two cycles between a step and its sample and was not
affected.

Fix
---
Each step of ``benches/resistive_sweep.sp`` moves one period earlier, to the phase 2 before the
phase 1 that samples the new value. vres then settles through Rsen x 10 pF (13 us at 1.3 MOhm)
with about 250 us to spare.
