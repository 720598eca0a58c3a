Unannotated clock-tree dummy load
=================================

What was seen
-------------

Once the sequencer gained mode and mode_held, the flow bench stopped after routing with "drivers
without parasitics: {'unannotated': 1, 'partially unannotated': 0}" in the slow timing report.
`report_parasitic_annotation -report_unannotated` on the routed database named clkload0/X as the
one driver.

Cause
-----

With the added flip-flop, clock-tree synthesis balanced a leaf with a dummy load, a buffer whose
output pin has no net. Extraction has no wire to give it, so every corner finds one unannotated
driver, and the bench refuses a timing report that is not fully annotated.

Fix
---

flow/config.mk sets CTS_ARGS to the flow's own arguments plus -dont_use_dummy_load. The tree is
then built without the dummy, and `signoff sim signoff/romsi.toml flow --corner tt` routes with
0 violations, 12.593 ns of setup slack and 0.2625 ns of hold slack, the worst of the slow and
fast corners.
