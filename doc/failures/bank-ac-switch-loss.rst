Bank capacitance bench too fast for the switches at slow
========================================================

What was seen
-------------

The first .ac bench of the drawn Cref bank read the capacitance from vexc to n at 100 kHz and
refused a code whose real part exceeded 1% of its susceptance. At tt code 128 lost 1.6%, and at slow
it lost 14% (code 255 9%), so the weight row had no value at slow (``signoff sim
signoff/romsi_cref_bank.toml cref_bank --corner tt`` and ``--corner slow`` with the bench as it was
then, whose run folders were not kept). At code 0 the susceptance is almost nil, and a leakage of
3e-11 S already gave a loss ratio of 48.

Cause
-----

At slow (ss, 1.7 V, 0 C) the select and bottom-plate switches pass 0.9 V with tens of kOhm each,
because both devices lose most of their drive to the body effect at mid-rail. In series with the
3.7 pF of bit 7 that is about 60 kOhm, which at 100 kHz also lowers the reading by about 2%. In
operation the same resistance settles bit 7 within 3 us of a 33 us phase, so the circuit is not at
fault.

Fix
---

The bench runs at 10 kHz, where bit 7 loses 1.4% at slow (code 128 in the CI run of commit 640b7d5)
and its reading about 0.02%. The loss is judged against the code's susceptance, or one unit's at
code 0, and a code that loses more than 5% (a reading 0.25% low) writes a row that the measurement
refuses.
