Bit 4 of the Cf bank read low at slow
=====================================

What was seen
-------------

The first bank bench read the capacitance at 100 kHz. At slow it gave a weight error of 0.989%,
over the 0.5% of the cf_weights row, with a real part of the current up to 10.6% of the imaginary
part whenever bit 4 was set (``signoff sim signoff/romsi_cf_bank.toml romsi_cf_bank --corner
slow``). At tt the real part stayed under 1.4%.

Cause
-----

At ss, 1.7 V and 0 C the out switch and top-plate select of bit 4 together are about 40 kOhm in
series with its 4.4 pF. The imaginary part of the current then reads C / (1 + (w R C)^2), about 1%
low at 100 kHz for bit 4 alone. The capacitance itself is right, and in operation the bit settles
within 200 time constants of phase 2.

Fix
---

The Cf and Cres benches run at 10 kHz, where the same path reads 0.01% low, and a row of each
configuration holds the real part to at most 3% of the imaginary part. The slow weight error is
now 0.079% and the largest real part 1.06%.
