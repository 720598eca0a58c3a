Power-down leak on dvdd
=======================

What was seen
-------------
The powerdown bench measured only avdd at first. Measured over the same two cycles, 100 us after
en falls, the macro's own dvdd drew 434 nA at fast (ff, 1.9 V, 70 C) after a capacitive burst,
against 1.0 nA on avdd. A resistive burst gave 382 nA. The project's row holds the macro's dvdd to
200 nA at every corner.

Cause
-----
In power-down the clock generator holds phase 1, so every bank and Cres gate sits with a fixed
input and one device of each gate off. The bank NANDs, NORs and inverters and the Cres gates used
pfets of L 0.15 um, which at ff and 70 C leak about 27 nA per um of width, or about 23 nA for each
0.84 um pfet that is off. The clock generator had avoided this from the start with L 0.25 um.

Fix
---
Every pfet on dvdd in the banks (tools/make_banks.py) and in romsi_cres has L 0.25 um. The
inverter and NAND pfets stay at W 0.84 um for a 0.42 um nfet, and the two series pfets of each
bank NOR are W 1.68 um, as in the clock generator, so the switch edges hold. The pfets of the
transmission gates, whose wells are on avdd, are unchanged.

The powerdown bench now puts the sequencer's output inverters on a supply of their own and
prints idvdd_na beside iavdd_na. Runs of `signoff sim signoff/romsi.toml powerdown --corner C`
with the extracted core and the other blocks from their schematics:

+--------+-------------------------+-------------------------+-----------------------+
| corner | idvdd_na before the fix | idvdd_na after the fix  | iavdd_na after the fix|
+========+=========================+=========================+=======================+
| tt     | 6.26                    | 0.53                    | 0.52                  |
+--------+-------------------------+-------------------------+-----------------------+
| slow   | 0.33                    | 0.27                    | 0.28                  |
+--------+-------------------------+-------------------------+-----------------------+
| fast   | 433.7                   | 1.94                    | 1.02                  |
+--------+-------------------------+-------------------------+-----------------------+

The avdd figure moved by less than 0.01 nA. The code_change bench at slow, where the longer pfets
slow the bank switch edges most, gives 0.0065% of span after the fix, against its limit of 0.1%.
The resistive burst was not run again.

With the bias, buffer and clock generator drawn and extracted as well, the same bench at fast
(``signoff sim signoff/romsi.toml powerdown --corner fast``) gives 2.91 nA on dvdd and 2.20 nA on
avdd.
