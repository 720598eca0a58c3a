// ROMSI model Csen and vres sweep

`timescale 1ns/1ps

module romsi_sweep_tb;

    localparam real PERIOD = 66666.7;     // ns, 15 kHz
    localparam integer MOST = 64;

    logic       clk, rst_n, en, mode;
    logic [1:0] holdoff;
    logic [7:0] cref;
    logic [4:0] cf;
    real        avdd, vref, vexc, csen, gs, cp1, cp2, vres, vout;
    logic       valid;

    real points [0:MOST-1];
    integer count;

    romsi dut (
        .clk(clk), .rst_n(rst_n), .en(en), .mode(mode), .holdoff(holdoff), .cref(cref), .cf(cf),
        .avdd(avdd), .vref(vref), .vexc(vexc), .csen(csen), .gs(gs), .cp1(cp1), .cp2(cp2),
        .vres(vres), .vout(vout), .valid(valid)
    );

    // clock, high in phase 1, rising edges at multiples of the period
    always begin
        clk = 1'b1;
        #(PERIOD/2);
        clk = 1'b0;
        #(PERIOD/2);
    end

    // apply a point to Csen, or to vres in the resistive mode
    task automatic apply(input real point);
        if (mode)
            vres = point;
        else
            csen = point;
    endtask

    // read the settings and the points
    task automatic settings();
        integer code, file;
        string path;
        real value;

        if (!$value$plusargs("points=%s", path))
            $fatal(1, "romsi_sweep_tb: no +points=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "romsi_sweep_tb: cannot open %s", path);
        count = 0;
        while (count < MOST && $fscanf(file, "%f", value) == 1) begin
            points[count] = value;
            count = count + 1;
        end
        $fclose(file);
        if (count == 0)
            $fatal(1, "romsi_sweep_tb: no point in %s", path);

        code = 0;
        void'($value$plusargs("mode=%d", code));
        mode = code;
        csen = 2e-12;
        void'($value$plusargs("csen=%f", csen));
        vres = 0.9;
        void'($value$plusargs("vres=%f", vres));

        code = 80;
        void'($value$plusargs("cref=%d", code));
        cref = code;
        code = 15;
        void'($value$plusargs("cf=%d", code));
        cf = code;
        avdd = 1.8;
        void'($value$plusargs("avdd=%f", avdd));
        gs = 10e-9;
        void'($value$plusargs("gs=%f", gs));
        cp1 = 10e-12;
        void'($value$plusargs("cp1=%f", cp1));
        cp2 = 50e-12;
        void'($value$plusargs("cp2=%f", cp2));
    endtask

    // follow the transfer and resistive benches: hold-off code 2, one point every three cycles,
    // sampled 0.3 us before the edge that ends the third
    initial begin
        rst_n = 1'b0;
        en = 1'b0;
        holdoff = 2'd2;
        vref = 0.9;
        vexc = 0.9;
        settings();
        apply(points[0]);

        #(0.25*PERIOD) rst_n = 1'b1;
        #(0.5*PERIOD) en = 1'b1;
        for (integer index = 0; index < count; index = index + 1) begin
            if (index > 0) begin
                #((3*index + 5.25)*PERIOD - $realtime);
                apply(points[index]);
            end
            #((3*index + 8)*PERIOD - 300.0 - $realtime);
            $display("sample %.6e %.9f %0d %0d", points[index], vout, valid, dut.clipped);
        end
        $finish;
    end

endmodule
