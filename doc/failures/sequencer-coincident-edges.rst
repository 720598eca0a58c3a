Sequencer harness stops on a stimulus edge that meets a clock edge
==================================================================

What was seen
-------------

A transient of romsi_sequencer_io with romsi_clkgen at tt, clocked at 15 kHz, stopped with
"Timestep too small" at 676.67 us, where both holdoff sources stepped at 10 us + 10 periods, the
same instant as a rising clock edge of the PULSE source. With the holdoff step moved, the run
stopped again at 1443.34 us, where en fell at 10 us + 21.5 periods, on a falling clock edge. The
same stimulus with the harness replaced by two kit inverters finished, and the full run finished
once every step was moved a quarter period away from the clock edges.

Cause
-----

The PWL breakpoint and the PULSE breakpoint are computed by different expressions and differ
only by rounding, so the step between them (2.5e-21 s in the log) falls below the smallest
timestep. This only stops the run while d_cosim event nodes are in the circuit. Separate
adc_bridge thresholds for clk and the other inputs did not help, so the bridge crossings are not
the cause.

Fix
---

Put every PWL step of en, rst_n and holdoff at least a few ns away from a clock edge, for example
a quarter period after it. en changes in the middle of phase 2 (0.75 of a period after a rising
edge) in the deck that showed the fault, and that deck now runs to the end.
