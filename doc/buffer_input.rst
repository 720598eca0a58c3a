Buffer input capacitance
========================

The buffer's input sits on the OTA output beside Cf, so its capacitance loads the core in phase 2
and enters the INL and the parasitic shift of the macro. Its budget is 0.8 pF at tt.
``benches/buffer_input.sp`` biases the buffer with its bias block, drives ``in`` at 0.9 V through
1 kOhm with 1 nF to ground, closes unity gain into the 2 pF pin load and reads the current of a
0 V source in series with ``in``. The capacitance is the imaginary part of that admittance over
2 pi f, and the bench prints its largest value from 10 to 100 kHz as ``cin_pf``. It quits without
a figure when the output is not within 50 mV of 0.9 V, when avdd draws under 2 uA or when the
admittance is not capacitive. The row ``buffer_input`` of ``signoff/romsi_buffer.toml`` judges
the drawn buffer's extraction at tt.

Before the repair
-----------------

With the tripled input pair (W = 900 um, L = 2 um each) an .ac probe of the schematic with its bias
at tt read 2.25 pF from 10 to 100 kHz, against 0.75 pF for the buffer of the resistive-mode landing.
That figure comes from the design review of the buffer's input load. This bench, run in a checkout
of the tree before the repair (``signoff sim signoff/romsi_buffer.toml buffer_input --corner tt``,
with and without ``--schematic``, the bench added to that checkout's configuration), reads 2.397 pF
on that buffer's schematic and 2.557 pF on its drawn and extracted layout.

The repair
----------

The pair is now W = 730 um, L = 0.5 um. It runs near the weak-inversion ceiling, so the shorter
gate keeps nearly the same gm, and the width is chosen for the same Vgs (0.272 V at 1.125 uA a side
in the lvt tables) rather than the same W/L, so that the tail keeps its 0.1 V at an input of 0.45 V
at ss, 1.7 V, 0 C. The buffer_loop bench of ``signoff run signoff/romsi_buffer.toml`` prints that
headroom at each input level on the drawn buffer: at slow the tail sits at 0.110 V for an input of
0.45 V, and the pair on the diode side keeps 0.127 V of drain-source voltage at 1.26 V.

The shorter pair no longer loads the output with about 1.6 pF of gate through the feedback node, so
a 1.6 pF MIM (xout_cap) puts that capacitance back on out, where the second stage's noise falls as
kT over it. The sink-gate filter has seven 100 um segments (about 0.66 MOhm) and a 14 pF capacitor,
which holds the kick that out and the tail couple into the sink gates.

.. generated table start

Written by make buffer-input from the runs in build/buffer_input/drawn and
build/buffer_input/schematic (signoff sim signoff/romsi_buffer.toml buffer_input --corner tt,
the second with --schematic).

.. list-table::
   :header-rows: 1

   * - Netlist
     - cin_pf at tt
     - Limit
   * - drawn
     - 0.708
     - 0.8
   * - schematic
     - 0.660
     - 0.8

.. generated table end

The drawn buffer adds about 47 fF of wiring on ``in``.
