Cf unit drawn at the model's side reads 4% high
===============================================

What was seen
-------------

The first drawn Cf bank used the 11.03 um unit side of the schematic, which gives 250 fF in the
kit's MIM model. On the extraction the bank bench fitted a unit of 260.98 fF at tt, 4.4% over the
0.5% of the cf_unit row (``signoff sim signoff/romsi_cf_bank.toml romsi_cf_bank --corner tt``).
The bit weights were within 0.09%, because equal units keep their ratios.

Cause
-----

The extraction adds about 0.24 fF per um of plate edge between the plates, which the kit's model
leaves out, about 10.4 fF on each unit.

Fix
---

The Cf side in ``tools/mim_units.toml`` is 10.79 um, found from the extraction, and the netlists
were written again with ``make banks``. The same bench gives 249.95 fF at tt, and Cres, drawn from
the same unit, 2999.24 fF.
