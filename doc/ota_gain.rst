OTA gain
========

The OTA must hold its DC gain over the output range that the banks' spread gives at the extreme
corners. ``make ota-gain`` runs ``benches/ota_gain.sp`` at tt, slow and fast through
``benches/blocks.toml``, with the OTA in unity gain at DC, fed by 250 nA through an nfet mirror. The
figures below are of the schematic and come from that command.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - a0_mid_db, output at 0.9 V
     - 80 dB or more
     - 81.8
     - 82.2
     - 81.6
   * - a0_min_db, output from 0.45 to 1.26 V
     - 70 dB or more
     - 78.3
     - 78.8
     - 76.8

At the crossings of the specification's ranges the same bench misses both limits at ff, 1.9 V and
70 C with high res and cap (75.5 and 68.6 dB). Those runs and the cause are in ``doc/crossings.rst``
and ``doc/failures/ota-gain-high-res.rst``, and the miss stands on the pending list.
