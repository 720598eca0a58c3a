Clock generator timing
======================

romsi_clkgen makes the two non-overlapping phases from the clock with a pair of
cross-coupled NAND gates. Two long-channel inverters in each branch set both the gap
and the lead of clk1a, which is taken ahead of them.

The table gives the figures of the schematic from benches/clkgen.sp, with 0.5 pF on
clk1, clk1_b, clk2 and clk2_b, 0.1 pF on clk1a and clk1a_b, and a 15 kHz clock through
2 kOhm with 20 ns edges. The limits are those of benches/blocks.toml. You can make the
table again with ``make clkgen``, which runs these commands::

    signoff sim benches/blocks.toml clkgen --corner tt --out build/clkgen/tt
    signoff sim benches/blocks.toml clkgen --corner slow --out build/clkgen/slow
    signoff sim benches/blocks.toml clkgen --corner fast --out build/clkgen/fast

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Unit
     - tt
     - slow
     - fast
   * - clk1 falling to clk2 rising, at half supply
     - at least 50, at most 200
     - ns
     - 101.9
     - 128
     - 88.8
   * - clk2 falling to clk1 rising, at half supply
     - at least 50, at most 200
     - ns
     - 102.2
     - 128.1
     - 88.8
   * - clk1a falling to clk1 falling, at half supply
     - at least 20, at most 200
     - ns
     - 90.1
     - 112.1
     - 78.1
   * - clk1 rise, 10 to 90% with 0.5 pF
     - at most 20
     - ns
     - 4.3707
     - 5.5269
     - 3.6658
   * - clk1 fall, 90 to 10% with 0.5 pF
     - at most 20
     - ns
     - 2.1426
     - 2.5877
     - 1.9956
   * - clk2 rise, 10 to 90% with 0.5 pF
     - at most 20
     - ns
     - 4.2146
     - 5.3939
     - 3.5877
   * - clk2 fall, 90 to 10% with 0.5 pF
     - at most 20
     - ns
     - 2.1439
     - 2.5641
     - 2.0631
   * - average dvdd power at 15 kHz with every output loaded
     - at most 1
     - uW
     - 0.14291
     - 0.12508
     - 0.16705
