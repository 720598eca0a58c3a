// ROMSI wake-up sequencer

// Keep a precision of 1 ns. The Icarus co-simulation shim voids a run when ngspice steps back by
// more than one precision tick, and ngspice can step back by about 100 ps after an output event.
`timescale 1ns/1ns

module romsi_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       mode,
    input  logic [1:0] holdoff,
    output logic       bias_en,
    output logic       run,
    output logic       valid,
    output logic       mode_held
);

    logic [1:0] holdoff_code;
    logic [2:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en      <= 1'b0;
            run          <= 1'b0;
            valid        <= 1'b0;
            mode_held    <= 1'b0;
            holdoff_code <= 2'd0;
            count        <= 3'd0;

        // power down at the first edge that samples en low
        end else if (!en) begin
            bias_en   <= 1'b0;
            run       <= 1'b0;
            valid     <= 1'b0;
            mode_held <= 1'b0;
            count     <= 3'd0;

        // wake the bias and keep the hold-off code and the mode
        // A mode change while converting waits for the next wake-up, because Cres needs the
        // hold-off to settle vres after it joins N.
        end else if (!bias_en) begin
            bias_en      <= 1'b1;
            holdoff_code <= holdoff;
            mode_held    <= mode;
            count        <= 3'd0;

        // count holdoff + 2 edges in phase 1, then release the clock
        end else if (!run) begin
            if (count == {1'b0, holdoff_code} + 3'd1)
                run <= 1'b1;
            else
                count <= count + 3'd1;

        // flag the sample taken at the end of the first phase 2
        end else begin
            valid <= 1'b1;
        end
    end

endmodule
