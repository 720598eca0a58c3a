Crossing runs
=============

The specification's ranges allow corners beyond the three that signoff runs. The macro benches were
run once at three such crossings from ``benches/crossings.toml``, which adds them to the signoff
configuration and is not run by CI. Each figure is from the schematic of this tree, and was made by::

    signoff sim benches/crossings.toml transfer wake powerdown --corner CORNER
    signoff sim benches/crossings.toml noise ota_loop --corner CORNER
    signoff sim benches/crossings.toml buffer_loop startup --corner CORNER

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss, 1.7 V, 0 C, low res and cap
     - ff, 1.9 V, 70 C, high res and cap
     - ff, 1.7 V, 70 C, low res and cap
   * - transfer.inl_pct
     - 0.25
     - 0.0037
     - 0.0095
     - 0.0070
   * - transfer.gain_error_pct
     - -20 to 20
     - 14.0
     - -12.2
     - 14.0
   * - wake.first_error_pct
     - 0.1
     - 0.0017
     - 0
     - 0
   * - wake.flag_clock
     - 8
     - 7
     - 7
     - 7
   * - powerdown.iavdd_na
     - 200
     - 0.36
     - 0.95
     - 0.70
   * - noise.cin_rms_ff
     - 2
     - 1.43
     - 1.47
     - 1.63
   * - ota_loop.pm_deg
     - 60
     - 83.6
     - 86.8
     - 85.8
   * - buffer_loop.pm_deg
     - 60
     - 63.7
     - 84.3
     - 70.6
   * - startup.time_us
     - 100
     - 10.7
     - 8.5
     - 9.3

The buffer loop and start-up benches contain no OTA, so their figures, taken before the OTA's
noise was lowered, still stand. The stretch figure, span over noise at Cp1 = 0, was 67.4, 67.2 and 66.6 dB, short of
70 dB. The parasitics, offset and power benches were not run at the crossings, and neither were the block
benches of ``benches/blocks.toml`` (clock generator and OTA gain).
