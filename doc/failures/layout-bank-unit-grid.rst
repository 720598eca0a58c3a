Bank units that snap to two sizes
=================================

What was seen
-------------

The first extraction of the drawn Cref bank, with the table's side of 3.386 um, held units of
3.385 x 3.385, 3.385 x 3.39 and 3.39 x 3.39 um. In the kit's model the largest is 0.3% above the
smallest, and the mean unit of the bits differed by up to 0.1%, although every unit is drawn alike.

Cause
-----

The layout helpers snap every corner to the 5 nm grid on its own. A side that is no multiple of
5 nm, at column and row origins that are not on the grid either, rounds up at some units and down
at others.

Fix
---

The unit side in the table is a multiple of 5 nm (3.31 um), the script refuses a side off the grid,
and the column and row origins are snapped, so every unit extracts at the table's size.
