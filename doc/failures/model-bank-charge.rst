Bank charge from a source current
=================================

What was seen
-------------
The first bank runs held N at vref with a voltage source and integrated its current over the phase
change. With a 2 ns step, code 128 of the Cref bank came out 0.05% below the other codes. With a
20 ns step, code 8 came out 2.1% low.

Cause
-----
The trapezoidal rule rings in the current of a source that drives capacitance, and the integral of
the sampled current does not cancel the ringing at every step size.

Fix
---
N is held by an ideal integrator: a VCVS with a gain of 1e6 drives a 10 pF capacitor back to N, and
the charge is the change of the voltage across that capacitor. The simulator conserves charge on
capacitors, so the charge no longer depends on the step. The two bank runs take 3 s each at a 20 ns
step, and every code lies within 0.08% of the fitted unit times its weight.
