Icarus shim reports a time reversal at the slow corner
======================================================

What was seen
-------------

A transient of romsi_sequencer_io with romsi_clkgen at ss, 1.7 V and 0 C, clocked at 15 kHz,
printed "Error: time reversal (0.000143344502->0.0001433444917) in Icarus Shim VPI!" four times,
each about 10 ns after a rising clock edge at which bias_en or run changed. The sequencer outputs
were still correct, but signoff takes any line that starts with "Error" as a failed run. The same
deck at tt printed no such line, and the harness alone at ss did not either.

Cause
-----

The shim compares the time that SPICE asks for with the time that Icarus has already reached, and
complains when SPICE is behind by more than one tick of the simulation precision (1 ps with a
`timescale of 1ns/1ps). After an output event at a clock edge, SPICE cut back a timestep and asked
for a time about 10 ps earlier. The input bridge then had a delay of 0.1 ns.

Fix
---

The adc_bridge delays were raised to 1 ns, and the slow deck then ran with no time reversal. A
`timescale of 1ns/1ns, which makes the tick 1 ns, also removed it in a separate run, but the
sequencer keeps 1ns/1ps.

Recurrence
----------

With the bias, buffer and clock generator drawn and extracted, the reset run of the model bench at
slow (``signoff sim signoff/romsi.toml model --corner slow``) printed "Error: time reversal
(0.000400011439->0.0004000113624)" 11 ns after the clock edge at which valid rises. ngspice had
stepped back by 77 ps, far more than the 1 ps tick. A bridge delay of 0.5 or 2 ns also removed it
from that run, but only by moving the timesteps, so the sequencer now has a `timescale of 1ns/1ns.
Its tick of 1 ns covers such a step back, and the sequencer, which holds no delays, behaves the
same. The reset run then passed at slow, and the logic bench gave 0 failures in 91 checks.
