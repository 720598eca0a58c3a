Enable clamps with dvdd below avdd
==================================

What was seen
-------------

The power and buffer_loop benches were run once at supply_split (ff, 70 C, low res and cap,
avdd 1.9 V, dvdd 1.7 V) beside the fast corner (the same with dvdd 1.9 V), with every block drawn
and extracted (``signoff sim benches/crossings_split.toml power --corner supply_split,fast``, a
configuration of ``signoff/romsi.toml`` with ``benches/extra_corners.toml`` that
``benches/crossings.toml`` now holds, ``signoff sim signoff/romsi.toml power --corner fast`` and
``signoff sim benches/crossings_buffer.toml buffer_loop --corner supply_split,fast``). The avdd
current fell from 12.82 uA at fast to 11.86 uA at supply_split (-7.5%), and the buffer's unity-gain
frequency at an input of 0.45 V from 368 to 330 kHz. No row was missed, but the bias currents had
moved.

Cause
-----

The pfet power-down clamps of the bias (on gate_p), the buffer (on ib, mirror and first_stage) and
the OTA (on ib and pcascode) took their gates from en, whose high level is dvdd. With dvdd 0.2 V
below avdd each clamp sat at Vsg = 0.2 V and leaked into the node that it clamps, which pulled the
pfet gates of the bias towards avdd. Runs on the schematics in a copy of the tree, with the banks
extracted, split it: with the bias clamp's gate on avdd the avdd current fell by 2.5% instead of
7.5%, and with every pfet clamp's gate on avdd it stayed within 0.6% of the fast corner.

Fix
---

The bias, the buffer and the OTA each gained a second minimum inverter on avdd, driven from the
first one's output (enable_b, or disable in the OTA), and their pfet clamps take their gates from
its output, a copy of en made on avdd. The same runs on the drawn and extracted blocks then give
12.89 uA at supply_split against 12.82 uA at fast, and the same buffer loop at both corners (83.7
degrees, 368 kHz at an input of 0.45 V). In power-down the off pfet of each new inverter leaks:
the avdd current at fast rose from 1.25 to 6.73 nA, against a limit of 200 nA.

The sequencer's bias_en driver now sees less load, because the clamp gates left en. The
enable_input bench (``signoff sim benches/blocks.toml enable_input --corner tt``, on the
schematics, here and in a checkout of the tree before the change) reads the en pins of the bias,
buffer and OTA together at 4.23 fF before and 2.68 fF after with en high, and 6.22 fF before and
2.81 fF after with en low. Each first inverter now drives one more minimum inverter on its own
output.
