OTA gain
========

The OTA must hold its DC gain over the output range that the banks' spread gives at the extreme
corners. ``make ota-gain`` runs ``benches/ota_gain.sp`` at tt, slow and fast through
``benches/blocks.toml``, with the OTA in unity gain at DC, fed by 250 nA through an nfet mirror.
The same deck runs at the crossings of the specification's ranges through
``benches/crossings_blocks.toml``. The figures below are of the schematic, from::

    signoff sim benches/blocks.toml ota_gain --corner CORNER --out build/ota_gain/CORNER
    signoff sim benches/crossings_blocks.toml ota_gain --corner CORNER --out build/crossings/ota_gain_CORNER

with CORNER one of tt, slow and fast in the first and one of the three crossings in the second.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - slow_lowcap
     - fast_highcap
     - fast_lowsupply
   * - a0_mid_db, output at 0.9 V
     - 80 dB or more
     - 84.4
     - 84.6
     - 83.4
     - 84.1
     - 83.8
     - 82.2
   * - a0_min_db, output from 0.45 to 1.26 V
     - 70 dB or more
     - 80.4
     - 80.1
     - 77.8
     - 79.8
     - 73.6
     - 76.9

The lowest gain over the range is always at out = 0.45 V. At fast_highcap it is set by the nfet
cascode, which the tracking drop chain of the cascode gate leaves with about 0.11 V there. Before
that chain, the same crossing gave 75.5 and 68.6 dB, as described in
``doc/failures/ota-gain-high-res.rst``.
