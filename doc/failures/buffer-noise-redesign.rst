Buffer output noise
===================

What was seen
-------------
The span over noise at Cp1 = 0 stayed between 66.5 and 67.4 dB over the corners and crossings,
short of the 70 dB stretch row. A .noise probe at the core's out split the figure at tt into 88 uV
rms of phase-1 noise, 87 uV of the OTA in phase 2 and 220 uV of the buffer's own noise. The buffer
bench (``signoff sim benches/blocks.toml buffer_noise --corner CORNER``) read 223.4, 208.4 and
248.6 uV at tt, slow and fast.

Cause
-----
Two thirds of the buffer's noise power came from the chain that sets its sink and tail gates: the
bias block's buffer sink and unit diode and the buffer's own bias diode, mirror and sink diode. The
current noise of that chain was copied six times into out and three times into the tail, with the
full bandwidth of the loop. The rest came from a first stage whose gm was small against the 4.4 pF
Miller capacitor, so the output density of about 0.18 uV/sqrt(Hz) filled the whole 0.6 MHz
closed-loop band.

Fix
---
The sink diode now drives the sink and tail gates through about 0.94 MOhm of res_high_po and a
10 pF MIM capacitor, a corner near 17 kHz, which takes the gate chain from 187 to 6 uV. The first
stage carries three times the current at the same gm/ID, the Miller capacitor grew to about
15.6 pF, and the second stage carries 3 uA so that it still slews faster than the first stage. The
nulling resistor fell from 90 to 24 kOhm with the larger capacitor. The first try used 21 kOhm
and met every row, but left the buffer's phase margin at the slow_lowcap crossing at 60.7 degrees,
so the resistor was raised to 24 kOhm (64.4 degrees there). Both phase margins come from
``signoff sim benches/crossings.toml buffer_loop --corner slow_lowcap``. The buffer bench then read
73.5, 66.5 and 83.9 uV, and ``signoff sim signoff/romsi.toml noise`` gave a span over noise of
73.0, 74.1 and 71.8 dB at tt, slow and fast, with the buffer from its schematic.
