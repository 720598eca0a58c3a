* ROMSI converting testbench

* solver
* KLU solves the extracted macro's matrix faster than the default sparse solver, with the same
* figures (doc/run_time.rst). The noise deck does not include this file, because KLU breaks .noise.
* Every converting deck also caps its step at 1 us (the last field of its tran line); ngspice's
* default cap of tstep held the step at 100 ns through the quiet part of each phase.
.options klu
.include romsi_testbench.spice
.include romsi_sequencer_io.spice

* 15 kHz clock, high in phase 1, rising edges at multiples of the period
.param period=66.6667u
Vclk clk_board 0 PULSE(0 {dvdd} 0 20n 20n {period/2-20n} {period})

* sequencer, its controls through 2 kOhm from each deck's en_board, rst_board, mode_board,
* hold1_board, hold0_board
Ren en_board en 2k
Rmode mode_board mode 2k
Rrst rst_board rst_n 2k
Rhold1 hold1_board holdoff1 2k
Rhold0 hold0_board holdoff0 2k
* The sequencer's drivers take their own supply, so that Vdvdd carries the macro's current alone.
Vdvdd_sequencer dvdd_sequencer 0 {dvdd}
Xsequencer dvdd_sequencer dvss clk rst_n en mode holdoff1 holdoff0 bias_en run valid mode_held romsi_sequencer_io
