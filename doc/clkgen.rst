Clock generator timing
======================

romsi_clkgen makes the two non-overlapping phases from the clock with a pair of
cross-coupled NAND gates. Two long-channel inverters in each branch set both the gap
and the lead of clk1a, which is taken ahead of them. The excitation phases, ground (clk1
and not mode) and excite (clk2 or mode), are two gates from the same delayed phases, so
their gap follows the clock gap.

The table gives the figures of the schematic from benches/clkgen.sp, with 0.5 pF on
clk1, clk1_b, clk2 and clk2_b, 0.1 pF on clk1a and clk1a_b, 50 fF on excite, 20 fF on
excite_b and ground, and a 15 kHz clock through 2 kOhm with 20 ns edges. The mode_ground
and mode_excite rows come from a second run with mode high. The limits are those of
benches/blocks.toml. You can make the table again with ``make clkgen``, which runs these
commands::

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
     - 102.6
     - 128.6
     - 89.3
   * - clk2 falling to clk1 rising, at half supply
     - at least 50, at most 200
     - ns
     - 102.3
     - 128.4
     - 88.9
   * - clk1a falling to clk1 falling, at half supply
     - at least 20, at most 200
     - ns
     - 90.5
     - 112.7
     - 78.4
   * - clk1 rise, 10 to 90% with 0.5 pF
     - at most 20
     - ns
     - 4.3028
     - 5.5276
     - 3.579
   * - clk1 fall, 90 to 10% with 0.5 pF
     - at most 20
     - ns
     - 2.2524
     - 2.5142
     - 2.0322
   * - clk2 rise, 10 to 90% with 0.5 pF
     - at most 20
     - ns
     - 4.2589
     - 5.4339
     - 3.6012
   * - clk2 fall, 90 to 10% with 0.5 pF
     - at most 20
     - ns
     - 2.2954
     - 2.6106
     - 2.0654
   * - average dvdd power at 15 kHz with every output loaded
     - at most 1
     - uW
     - 0.14969
     - 0.13087
     - 0.17527
   * - ground falling to excite rising with mode low, at half supply
     - at least 50, at most 200
     - ns
     - 103
     - 129
     - 89.3
   * - highest ground level with mode high, so padtop never returns to avss
     - at most 0.1
     - V
     - 0.0023163
     - 0.002286
     - 0.0024265
   * - lowest excite level with mode high, so padtop stays at vexc
     - at least 1.5
     - V
     - 1.8
     - 1.7
     - 1.9
