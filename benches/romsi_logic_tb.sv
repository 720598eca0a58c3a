// ROMSI sequencer testbench

`timescale 1ns/1ps

module romsi_logic_tb;

    localparam real PERIOD = 66666.0;
    localparam real HALF = PERIOD / 2.0;
    localparam real SAMPLE_LEAD = 300.0;

    // A code of Cref moves Vout by 5.6 mV at Cf code 15, the model's offsets and gain terms by a few
    // mV at tt. 10 mV holds the model's own terms and still tells every code change of these tests
    // apart, the smallest of which moves Vout by 80 mV. The mode tests differ by 0.3 V or more.
    localparam real TOLERANCE = 0.010;
    localparam real CRES = 3e-12;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       mode = 1'b0;
    logic [1:0] holdoff = 2'd2;
    logic [7:0] cref = 8'd80;
    logic [4:0] cf = 5'd15;
    real        avdd = 1.8;
    real        vref = 0.9;
    real        vexc = 0.9;
    real        csen = 2.8e-12;
    real        gs = 10e-9;
    real        cp1 = 10e-12;
    real        cp2 = 50e-12;
    real        vres = 0.9;
    real        vout;
    logic       valid;

    // the mode that the bench expects the converter to hold since the last wake
    bit resistive = 1'b0;

    integer checks = 0;
    integer failures = 0;
    integer edges = 0;

    romsi dut (
        .clk(clk), .rst_n(rst_n), .en(en), .mode(mode), .holdoff(holdoff), .cref(cref), .cf(cf),
        .avdd(avdd), .vref(vref), .vexc(vexc), .csen(csen), .gs(gs), .cp1(cp1), .cp2(cp2),
        .vres(vres), .vout(vout), .valid(valid)
    );

    // 15 kHz clock, high in phase 1
    always #(HALF) clk = ~clk;

    // count rising edges from each wake
    real last_rise = 0.0;
    always @(posedge clk) begin
        edges = edges + 1;
        last_rise = $realtime;
    end

    function automatic real ideal(input integer cref_code, input integer cf_code, input real sensor);
        ideal = vref + (cref_code * 25e-15 - sensor) * vexc / ((cf_code + 1) * 250e-15);
    endfunction

    function automatic real ideal_resistive(input integer cref_code, input integer cf_code,
                                            input real level);
        ideal_resistive = vref + (cref_code * 25e-15 * vexc - CRES * (vref - level))
                          / ((cf_code + 1) * 250e-15);
    endfunction

    // the ideal sample in the mode that the bench expects
    function automatic real target();
        target = resistive ? ideal_resistive(cref, cf, vres) : ideal(cref, cf, csen);
    endfunction

    function automatic bit near(input real value, input real expected);
        near = value > expected - TOLERANCE && value < expected + TOLERANCE;
    endfunction

    task automatic check(input bit condition, input string what);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            $display("logic: FAIL %s at %0.1f us", what, $realtime / 1000.0);
        end
    endtask

    // step to just after a rising edge
    task automatic after_rise;
        @(posedge clk);
        #1;
    endtask

    // step into phase 2, 1 us after the falling edge
    task automatic into_phase2;
        @(negedge clk);
        #1000;
    endtask

    // return Vout at the next sampling instant, 0.3 us before the next rising edge
    task automatic sample_next(output real value);
        real next_rise;
        next_rise = last_rise + PERIOD;
        while (next_rise - $realtime <= SAMPLE_LEAD) next_rise = next_rise + PERIOD;
        #(next_rise - SAMPLE_LEAD - $realtime);
        value = vout;
    endtask

    // raise en in phase 2 so that the next rising edge is edge 1
    task automatic wake;
        into_phase2;
        en = 1'b1;
        edges = 0;
    endtask

    // check the flag edge by edge up to the first valid sample, and the held mode from the wake edge
    task automatic follow_holdoff(input integer code, input string label);
        real value;
        bit early, strayed;
        early = 1'b0;
        strayed = 1'b0;
        repeat (code + 3) begin
            after_rise;
            if (valid !== 1'b0) early = 1'b1;
            if (dut.mode_held !== resistive) strayed = 1'b1;
        end
        check(!early, {label, ": valid low up to edge code + 3"});
        check(!strayed, {label, ": mode_held takes mode at the wake edge and holds it"});
        sample_next(value);
        after_rise;
        check(edges == code + 4 && valid === 1'b1, {label, ": valid flags edge code + 4"});
        check(near(value, target()), {label, ": first flagged sample at its code and mode"});
    endtask

    // check that the next sample follows the inputs in the expected mode
    task automatic next_sample(input string label);
        real value;
        sample_next(value);
        after_rise;
        check(valid === 1'b1 && near(value, target()), {label, ": the next sample follows"});
    endtask

    // step to 2 us before clk falls, where inputs may change
    task automatic late_phase1;
        after_rise;
        #(HALF - 2000.0);
    endtask

    // check that valid stays high for a number of edges
    task automatic stays_valid(input integer count, input string label);
        bit dropped;
        dropped = 1'b0;
        repeat (count) begin
            after_rise;
            if (valid !== 1'b1) dropped = 1'b1;
        end
        check(!dropped, {label, ": valid stays high while en is high"});
    endtask

    // drop en and check power-down within one clock
    task automatic drop_en(input bit in_phase2, input string label);
        if (in_phase2) into_phase2;
        else after_rise;
        en = 1'b0;
        #(PERIOD);
        check(valid === 1'b0 && vout == 0.0, {label, ": power-down within one clock of en falling"});
    endtask

    // check that power-down holds for a few clocks
    task automatic stays_down(input integer count, input string label);
        bit woke;
        woke = 1'b0;
        repeat (count) begin
            after_rise;
            if (valid !== 1'b0 || vout != 0.0) woke = 1'b1;
        end
        check(!woke, {label, ": valid low and vout clamped in power-down"});
    endtask

    // stop a bench that never finishes, without its summary
    initial begin
        #(400 * PERIOD);
        $display("logic: bench did not finish");
        $finish;
    end

    initial begin : steps
        real value;
        real spoiled;
        integer code;

        // reset with the clock running
        $display("logic: reset");
        repeat (2) after_rise;
        check(valid === 1'b0 && vout == 0.0, "reset: valid low and vout clamped");
        into_phase2;
        rst_n = 1'b1;

        // every hold-off code, en dropped in phase 1 for even codes and in phase 2 for odd ones
        for (code = 0; code < 4; code = code + 1) begin
            $display("logic: hold-off code %0d", code);
            holdoff = code[1:0];
            wake;
            follow_holdoff(code, $sformatf("holdoff %0d", code));
            stays_valid(4, $sformatf("holdoff %0d", code));
            drop_en(code[0], $sformatf("holdoff %0d", code));
            stays_down(3, $sformatf("holdoff %0d", code));
        end

        // a hold-off change after the wake is not taken
        $display("logic: hold-off code changed during the hold-off");
        holdoff = 2'd2;
        wake;
        after_rise;
        holdoff = 2'd0;
        repeat (4) after_rise;
        check(valid === 1'b0, "holdoff change: the code of the wake is kept");
        after_rise;
        check(edges == 6 && valid === 1'b1, "holdoff change: valid flags edge 6");
        holdoff = 2'd2;

        // rst_n asserted mid-burst, then released with en still high
        $display("logic: reset in a burst");
        stays_valid(2, "reset in a burst");
        into_phase2;
        rst_n = 1'b0;
        #1;
        check(valid === 1'b0, "reset in a burst: valid falls at once");
        after_rise;
        check(valid === 1'b0 && vout == 0.0, "reset in a burst: powered down while reset is held");
        into_phase2;
        rst_n = 1'b1;
        edges = 0;
        follow_holdoff(2, "reset released");

        // en low in phase 1, back in the phase 2 after the next edge
        $display("logic: en toggled across one edge, from phase 1");
        after_rise;
        en = 1'b0;
        into_phase2;
        check(valid === 1'b1, "en toggled from phase 1: valid held until the edge samples en low");
        after_rise;
        check(valid === 1'b0 && vout == 0.0, "en toggled from phase 1: the edge that samples en low powers down");
        into_phase2;
        en = 1'b1;
        edges = 0;
        follow_holdoff(2, "en toggled from phase 1");

        // en low in phase 2, back in the next phase 1
        $display("logic: en toggled across one edge, from phase 2");
        into_phase2;
        en = 1'b0;
        after_rise;
        check(valid === 1'b0 && vout == 0.0, "en toggled from phase 2: powered down at the next edge");
        en = 1'b1;
        edges = 0;
        follow_holdoff(2, "en toggled from phase 2");

        // codes changed while clk is high, 2 us before it falls
        $display("logic: code change in phase 1");
        after_rise;
        #(HALF - 2000.0);
        cref = 8'd160;
        cf = 5'd20;
        sample_next(value);
        after_rise;
        check(valid === 1'b1, "code change in phase 1: valid stays high");
        check(value > ideal(160, 20, csen) - TOLERANCE && value < ideal(160, 20, csen) + TOLERANCE,
              "code change in phase 1: the next sample is at the new code");

        // codes changed in phase 2 spoil that sample alone
        $display("logic: code change in phase 2");
        into_phase2;
        #10000;
        cref = 8'd80;
        cf = 5'd15;
        sample_next(spoiled);
        after_rise;
        check(valid === 1'b1, "code change in phase 2: valid stays high");
        check(spoiled < ideal(80, 15, csen) - TOLERANCE || spoiled > ideal(80, 15, csen) + TOLERANCE,
              "code change in phase 2: that sample is spoiled");
        sample_next(value);
        after_rise;
        check(value > ideal(80, 15, csen) - TOLERANCE && value < ideal(80, 15, csen) + TOLERANCE,
              "code change in phase 2: the following sample is at the new code");

        // codes changed in power-down
        $display("logic: code change in power-down");
        drop_en(1'b0, "code change in power-down");
        cref = 8'd120;
        cf = 5'd10;
        stays_down(2, "code change in power-down");
        wake;
        follow_holdoff(2, "code change in power-down");
        drop_en(1'b1, "end of capacitive bursts");

        // mode raised in power-down reaches mode_held at the wake edge alone
        $display("logic: resistive mode raised in power-down");
        cref = 8'd0;
        cf = 5'd15;
        vres = 0.5;
        mode = 1'b1;
        stays_down(2, "resistive wake-up");
        check(dut.mode_held === 1'b0, "resistive wake-up: mode_held stays low in power-down");
        resistive = 1'b1;
        wake;
        follow_holdoff(2, "resistive wake-up");

        // Vout follows vres, and the electrode on the pads moves no charge
        $display("logic: resistive transfer");
        late_phase1;
        vres = 1.3;
        next_sample("vres from 0.5 to 1.3 V");
        late_phase1;
        vres = 0.9;
        next_sample("vres from 1.3 to 0.9 V");
        late_phase1;
        csen = 0.7e-12;
        next_sample("electrode from 2.8 to 0.7 pF in the resistive mode");

        // mode dropped while converting waits for the next wake-up
        $display("logic: mode dropped while converting");
        late_phase1;
        mode = 1'b0;
        vres = 1.3;
        next_sample("mode dropped while converting");
        check(dut.mode_held === 1'b1, "mode dropped while converting: mode_held holds");
        stays_valid(2, "mode dropped while converting");

        // power-down clears mode_held even with mode high
        $display("logic: power-down with mode high");
        mode = 1'b1;
        drop_en(1'b0, "power-down with mode high");
        check(dut.mode_held === 1'b0, "power-down with mode high: mode_held cleared");
        mode = 1'b0;
        resistive = 1'b0;
        wake;
        follow_holdoff(2, "capacitive wake-up after the resistive mode");

        // mode raised while converting waits for the next wake-up
        $display("logic: mode raised while converting");
        late_phase1;
        mode = 1'b1;
        next_sample("mode raised while converting");
        check(dut.mode_held === 1'b0, "mode raised while converting: mode_held stays low");
        drop_en(1'b1, "mode raised while converting");
        resistive = 1'b1;
        wake;
        follow_holdoff(2, "resistive wake-up after a raise while converting");

        // mode dropped just after the wake edge is not taken
        $display("logic: mode dropped after the wake edge");
        drop_en(1'b0, "mode dropped after the wake edge");
        wake;
        after_rise;
        check(dut.mode_held === 1'b1, "mode dropped after the wake edge: mode taken at edge 1");
        mode = 1'b0;
        repeat (4) after_rise;
        next_sample("mode dropped after the wake edge");
        check(edges == 6 && dut.mode_held === 1'b1,
              "mode dropped after the wake edge: held to edge 6");
        drop_en(1'b1, "end of bursts");

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
