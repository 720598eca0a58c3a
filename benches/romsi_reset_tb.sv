// ROMSI reset test

`timescale 1ns/1ps

module romsi_reset_tb;

    localparam real HALF = 33333.0;
    localparam integer OUTPUTS = 7;

    // Every input starts unknown, and rst_n falls at time zero, so only the reset can give the
    // outputs a value.
    logic       clk = 1'b0;
    logic       rst_n;
    logic       en = 1'bx;
    logic       mode = 1'bx;
    logic [1:0] holdoff = 2'bxx;
    logic [7:0] cref = 8'bx;
    logic [4:0] cf = 5'bx;
    real        avdd = 1.8;
    real        vref = 0.9;
    real        vexc = 0.9;
    real        csen = 2e-12;
    real        gs = 10e-9;
    real        cp1 = 10e-12;
    real        cp2 = 50e-12;
    real        vres = 0.9;
    real        vout;
    logic       valid;
    logic       bias_en;
    logic       run;
    logic       sequencer_valid;
    logic       sequencer_mode_held;

    bit [OUTPUTS-1:0] unknown = '0;
    integer looks = 0;

    romsi dut (
        .clk(clk), .rst_n(rst_n), .en(en), .mode(mode), .holdoff(holdoff), .cref(cref), .cf(cf),
        .avdd(avdd), .vref(vref), .vexc(vexc), .csen(csen), .gs(gs), .cp1(cp1), .cp2(cp2),
        .vres(vres), .vout(vout), .valid(valid)
    );

    // the bare sequencer beside the model, for its own outputs
    romsi_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .en(en), .mode(mode), .holdoff(holdoff),
        .bias_en(bias_en), .run(run), .valid(sequencer_valid), .mode_held(sequencer_mode_held)
    );

    always #(HALF) clk = ~clk;

    // note every output that is unknown, floating or not a number
    // The model's own held mode is looked at too, because it selects the transfer that gives vout.
    task automatic look(input string when);
        bit [OUTPUTS-1:0] now;
        now[0] = $isunknown(valid);
        now[1] = (vout != vout) || vout > 1e3 || vout < -1e3;
        now[2] = $isunknown(bias_en);
        now[3] = $isunknown(run);
        now[4] = $isunknown(sequencer_valid);
        now[5] = $isunknown(sequencer_mode_held);
        now[6] = $isunknown(dut.mode_held);
        looks = looks + 1;
        if (now != 0) $display("reset: unknown output mask %b %s", now, when);
        unknown = unknown | now;
    endtask

    // stop a bench that never finishes, without its summary
    initial begin
        #(400 * 2.0 * HALF);
        $display("logic: bench did not finish");
        $finish;
    end

    initial begin : steps
        integer index;

        // hold reset with the inputs unknown
        $display("reset: held with unknown inputs");
        rst_n = 1'b0;
        #1;
        look("at time zero");
        repeat (3) begin
            @(posedge clk);
            #1;
            look("while reset is held");
        end

        // define the inputs and release reset in phase 2, in the resistive mode
        @(negedge clk);
        en = 1'b0;
        mode = 1'b1;
        holdoff = 2'd0;
        cref = 8'd80;
        cf = 5'd15;
        #1000;
        rst_n = 1'b1;
        $display("reset: released");
        repeat (2) begin
            @(posedge clk);
            #1;
            look("in power-down after reset");
        end

        // wake and run past the first valid sample
        @(negedge clk);
        en = 1'b1;
        for (index = 0; index < 8; index = index + 1) begin
            @(posedge clk);
            #1;
            look($sformatf("at edge %0d after en", index + 1));
            @(negedge clk);
            #1;
            look($sformatf("in phase 2 after edge %0d", index + 1));
        end

        $display("reset: %0d looks at %0d outputs", looks, OUTPUTS);
        $display("unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
