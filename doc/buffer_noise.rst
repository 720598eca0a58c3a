Buffer output noise
===================

The buffer's own output noise must stay at or below 90 uV rms at every corner, so that the span over
noise of the macro reaches 70 dB at Cp1 = 0. ``benches/buffer_noise.sp`` measures it on the buffer
with its bias block, in unity gain into the 2 pF pin load, fed from 0.9 V through 1 kOhm and 1 nF.
It integrates the output density from 10 Hz to 1 GHz with the correlated double sampling weight
1 - cos(2 pi f Td) at Td = 33.3 us, the band and weight of the macro's noise estimate, and prints
``buffer_noise_uv``. The same run lists every device's unweighted share from ngspice's noise
summary. The deck quits without a figure when the output is not at 0.9 V or avdd draws under 2 uA.
``benches/buffer_settle.sp`` steps the input by 0.45 V between 0.675 and 1.125 V in both directions
and prints the later of the two times to come within 0.01% of the step (45 uV) of the final value. It
quits without a figure when out does not end within 10 mV of each input level.

Before the redesign
-------------------

These figures are from the buffer as it stood before the redesign, with
``signoff sim benches/blocks.toml buffer_noise --corner CORNER --out build/work/buffer/noise_CORNER0``
(and ``buffer_settle`` at tt).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - buffer_noise_uv
     - 223.4
     - 208.4
     - 248.6
   * - unweighted total (uV rms)
     - 222.7
     - 207.9
     - 247.7
   * - settle_us
     - 5.82
     -
     -

The largest shares at tt, unweighted, in uV rms:

.. list-table::
   :header-rows: 1

   * - Device
     - Share
     - Flicker part
   * - xbias.xsink_buf
     - 96.2
     - 16.8
   * - xbuffer.xsink_diode
     - 94.7
     - 19.0
   * - xbias.xunit_diode
     - 74.8
     - 15.4
   * - xbuffer.xinput_minus
     - 56.4
     - 0.7
   * - xbuffer.xbias_mirror
     - 50.3
     - 6.0
   * - xbuffer.xbias_diode
     - 50.0
     - 5.9
   * - xbuffer.xnulling
     - 47.7
     - 0
   * - xbias.xmirror_out
     - 39.6
     - 4.1
   * - xbuffer.xinput_plus
     - 39.6
     - 0.7
   * - xbias.xmirror_diode
     - 38.4
     - 4.0
   * - xbuffer.xload_out, xload_diode
     - 28.8, 23.9
     - 2.5, 2.4
   * - xbuffer.xdrive1, xdrive2
     - 26.9 each
     - 0.7
   * - xbuffer.xsink1 to xsink6
     - 23.9 each
     - 4.5
   * - xbuffer.xfeedback
     - 22.6
     - 0
   * - xbias.xdegeneration1 to 6
     - 15.3 each
     - 0
   * - xbias.xwide1 to 8
     - 14.9 each
     - 1.2
   * - xbuffer.xtail1 to xtail3
     - 14.9 each
     - 2.6

Taken in power, the chain that sets the sink and tail gates (the bias block's buffer sink, unit
diode, pfet mirror, wide devices and resistor, and the buffer's own bias diode, mirror and sink
diode) gives 187 uV. The rest gives 120 uV: the input pair 69 uV, the six sinks 59 uV, the nulling
resistor 48 uV, the drive halves 38 uV, the load 37 uV, the tail 26 uV and the feedback resistor
23 uV.

Redesign
--------

Three changes bring the noise down, and the mirror load keeps its gm/ID of 22.8 and its 0.7 V
source-gate voltage.

The sink diode now drives the sink and tail gates through a filter of ten 100 um res_high_po
segments (about 0.94 MOhm) and a 10 pF cap_mim_m3_1 to avss, a corner near 17 kHz. The chain that
sets the gates fell from 187 to 6 uV. No current flows in the filter, and the power-down clamp sits
on its filtered side.

The first stage carries three times the current at the same gm/ID: nine tail units (2.25 uA), an
input pair of W = 900 um and a load of W = 840 um. The Miller capacitor grew from 4.4 to about
15.6 pF, so the loop's unity gain fell from about 526 to 376 kHz at tt.

The second stage carries 3 uA in twelve sinks and four drive quarters of W = 560 um. The sinks must
carry more than the tail, or else out falls only as fast as the sinks discharge the load and the
Miller capacitor together. The nulling resistor fell from about 90 to 24 kOhm in step with the
larger capacitor.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
   * - xtail
     - 3 units, W = 10, L = 2
     - 9 units
   * - xinput_plus, xinput_minus
     - W = 300, L = 2
     - W = 900, L = 2
   * - xload_diode, xload_out
     - W = 280, L = 0.5
     - W = 840, L = 0.5
   * - xdrive
     - 2 of W = 560, L = 0.5
     - 4 of W = 560, L = 0.5
   * - xsink
     - 6 units, W = 10, L = 2
     - 12 units
   * - xnulling
     - res_high_po, L = 90
     - res_high_po, L = 25
   * - xmiller
     - 47 x 47 um
     - 88 x 88 um
   * - xfilter1 to xfilter10, xfilter_cap
     - none
     - res_high_po, L = 100 each, and 70 x 70 um

Attempts
--------

Each attempt was run with ``signoff sim benches/blocks.toml buffer_noise|buffer_settle``,
``signoff sim signoff/romsi.toml buffer_loop|noise``, and ``signoff sim benches/crossings.toml
buffer_loop`` at the crossings, with ``--out build/work/buffer/a1/BENCH_CORNER`` and
``build/work/buffer/a2/BENCH_CORNER``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Attempt 1, 21 kOhm nulling resistor
     - Attempt 2, 24 kOhm nulling resistor
   * - buffer_noise_uv at tt, slow, fast
     - 90
     - 71.4, 65.0, 81.0
     - 73.5, 66.5, 83.9
   * - settle_us at tt, slow, fast
     - 10
     - 6.52, 7.78, 5.50
     - 7.10, 8.60, 5.87
   * - buffer_loop.pm_deg at tt, slow, fast
     - 60 or more
     - 70.5, 69.9, 70.6
     - 74.5, 73.9, 74.6
   * - buffer_loop.pm_deg at slow_lowcap, fast_highcap, fast_lowsupply
     - 60 or more
     - 60.7, 79.1, 69.9
     - 64.4, 83.5, 73.8
   * - noise.span_over_noise_db at tt, slow, fast
     - 70 or more, stretch
     - 73.1, 74.2, 71.9
     - 73.0, 74.1, 71.8

Attempt 1 met every row, but left the phase margin at slow_lowcap only 0.7 degrees above its limit
(63.7 degrees before the redesign). Attempt 2 raised the nulling resistor and is the design kept.
``doc/failures/buffer-noise-redesign.rst`` records the cause of the former noise and its fix.

Present figures
---------------

In the buffer bench at tt (``signoff sim benches/blocks.toml buffer_noise --corner tt``) the largest
shares are now the nulling resistor (29.0 uV), the input pair (28.3 and 20.2 uV), the feedback
resistor (26.6 uV), the twelve sinks (37.6 uV together), the four drive quarters (24.6 uV together),
the nine tail units (16.3 uV together) and the load (13.4 and 11.4 uV). The nulling and feedback
resistors each form a loop of capacitances with out (the first-stage node and the Miller capacitor,
and the input device's gate), so their shares behave like kT/C and hardly move with the resistance.
In the .ci/run of commit df85865 (``signoff run signoff/romsi.toml``), with the buffer of attempt 2
drawn and extracted, the macro reads an active power of 18.56 uW at tt, a wake error of 0.0017% of
span at edge 7, a power-down current of 2.20 nA at fast and an offset of 2.64 mV (mean plus 3 sigma
of 20 samples, sigma 0.36 mV) at tt. The same run plants the bypassed nulling resistor (xmiller from
first_stage to out, in the layout script and the schematic alike), and buffer_loop reads 30.65 to
31.39 degrees over tt, slow and fast.

The attempt figures above were run while the schematic still held its estimated wire loads. Without
them, since the buffer is drawn, the buffer bench read 73.7, 66.7 and 84.0 uV at tt, slow and fast.

Input capacitance repair
------------------------

The tripled pair loaded the OTA output with 2.25 pF, so it was made shorter: W = 730 um at
L = 0.5 um, sized for the same Vgs as before (``doc/buffer_input.rst``). Its gate no longer adds
about 1.6 pF to out through the feedback node, and a 1.6 pF MIM on out (xout_cap) puts that back,
because the second stage's noise at out falls as kT over the capacitance there. The sink-gate
filter became seven 100 um segments (about 0.66 MOhm) with a 14 pF capacitor (84 um square), which
keeps its corner near 17 kHz. The table below, from ``make buffer-noise``, gives the figure with
the CDS weight of the macro's estimate and without it, because nothing samples the buffer's noise
in phase 1. Both stay at most 90 uV rms at every corner.

.. generated table start

Written by make buffer-noise from the runs in build/buffer_noise/CORNER
(signoff sim benches/blocks.toml buffer_noise --corner CORNER).

.. list-table::
   :header-rows: 1

   * - Corner
     - buffer_noise_uv
     - unweighted_uv
     - Limit
   * - tt
     - 68.4
     - 68.3
     - 90
   * - slow
     - 61.4
     - 61.3
     - 90
   * - fast
     - 78.5
     - 78.3
     - 90

.. generated table end
