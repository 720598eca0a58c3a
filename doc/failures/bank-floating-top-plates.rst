Bank units rejoin N with a stale top-plate charge
=================================================

What was seen
-------------

The code_change bench converts at Cref 80 and Cf 15 with Csen 2.8 pF (Vout 0.72 V), drops to Cref
160 and Cf 20 (1.106 V) in a phase 2, and about six cycles later returns to 80 and 15 while clk is
high, 2 us before it falls. With the first bank netlists the first sample at the restored code came
out high against the sample four cycles later, well past the 0.1% of span of the code_change row:

.. list-table::
   :header-rows: 1

   * - Corner
     - First sample (V)
     - Settled sample (V)
     - Error (% of span)
   * - tt
     - 0.72397
     - 0.72183
     - 0.356
   * - slow
     - 0.8387
     - 0.8124
     - 4.38

The figures were made by::

    signoff sim signoff/romsi.toml code_change --corner tt --out build/banks/old_tt
    signoff sim signoff/romsi.toml code_change --corner slow --out build/banks/old_slow

These two runs still had the estimated wire loads in the core schematic, which were removed a few
minutes later. The error is far larger than anything those loads could move.

Cause
-----

A deselected unit was cut from N by its static top-plate select, and nothing else held its top
plate. The Cref units of bits 6 and 4 were dropped in phase 2 with their bottom plates on avss, so
their top plates rose from about 0.9 V to about 1.8 V when the bottom plates returned to vexc in
phase 1. The Cf units of bits 3, 1 and 0 were dropped while out sat at 0.72 V, so their top plates
rose by about 0.18 V when the bottom plates returned to vref. Reselected in phase 1, the units put
about 2.3 pC on N at once. Sbp returns N to vref, but Ccds passes the jump to g, and the OTA in unity
gain does not settle it in the 2 us left before clk1a opens Sbp. The residue reaches Vout multiplied
by the noise gain, and the slower OTA at slow leaves much more of it. Leakage moves an idle floating
plate as well, so a unit that is deselected in phase 1 is not safe either.

Fix
---

``tools/make_banks.py`` now gives every bit of both banks a small switch from the shared top plate
to vref, gated by the inverse select, so it conducts exactly while the static top-plate select is
open. An idle unit then waits at vref and rejoins N with its phase-1 charge. The switch is a single
nfet_01v8_lvt of 0.42 um by 0.15 um, because it only holds a plate at a fixed level and its off
capacitance sits on N while the unit is selected. The Cref bank gained a vref port after vexc for
it. With the regenerated banks the same bench gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - First sample (V)
     - Settled sample (V)
     - Error (% of span)
   * - tt
     - 0.72186
     - 0.72186
     - 0.0010
   * - slow
     - 0.81246
     - 0.81243
     - 0.0045
   * - fast
     - 0.61586
     - 0.61585
     - 0.0005

The figures were made by::

    signoff sim signoff/romsi.toml code_change --corner tt --out build/banks/new_tt
    signoff sim signoff/romsi.toml code_change --corner slow --out build/banks/new_slow
    signoff sim signoff/romsi.toml code_change --corner fast --out build/banks/new_fast

The repair moved nothing else at tt. From ``signoff sim signoff/romsi.toml BENCH --corner tt --out
build/banks/BENCH_tt`` with BENCH transfer, noise and power, the INL is 0.0051% of span (0.0044%
before), the Csen error 9.87 fF (9.79 fF), the gain error -0.30%, Vout spans 0.610 to 1.193 V, the
input noise is 1.43 fF rms and the active power 13.06 uW (13.06 uW). These runs were made after the
estimated wire loads had left the core schematic, which accounts for part of the small shifts.
