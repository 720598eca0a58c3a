// ROMSI real-number model

`timescale 1ns/1ps

module romsi (
    input  logic       clk, rst_n, en, mode,
    input  logic [1:0] holdoff,
    input  logic [7:0] cref,
    input  logic [4:0] cf,
    input  real        avdd, vref, vexc,     // volts
    input  real        csen, gs, cp1, cp2,   // farads, siemens, farads, farads
    input  real        vres,                 // volts
    output real        vout,
    output logic       valid
);

    localparam real BUFFER_LEVEL = 0.9;    // V, where the buffer offset is taken
    localparam real REFRESH = 1000.0;      // ns, phase 2 update for the leak through Gs

    // parameters, the ideal converter of the specification unless +params=FILE names a file
    real cref_unit          = 25e-15;      // F
    real cf_unit            = 250e-15;     // F
    real cres               = 3e-12;       // F
    real feedback_parasitic = 0.0;         // F, core coupling from N and g to out
    real n_parasitic        = 0.0;         // F, switches, wires and Ccds in series with g
    real ota_gain           = 1e4;         // from N to out in phase 2
    real ota_offset         = 0.0;         // V, out less vref in phase 1
    real loop_time          = 0.0;         // s, integral of the N excursion per volt of output
    real n_offset           = 0.0;         // V, N in phase 2 less N in phase 1 at zero output
    real reset_charge       = 0.0;         // C, left on N as Sbp and Sfb open
    real float_gap          = 0.0;         // s, N floats before padtop starts to rise
    real excite_resistance  = 0.0;         // Ohm, padtop rise per farad of load
    real buffer_offset      = 0.0;         // V
    real buffer_gain        = 1.0;
    real swing_low          = 0.45;        // V
    real swing_headroom     = 0.44;        // V below avdd
    real brownout           = 1.7;         // V

    logic bias_en, run, mode_held;

    romsi_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .en(en), .mode(mode), .holdoff(holdoff),
        .bias_en(bias_en), .run(run), .valid(valid), .mode_held(mode_held)
    );

    // read the parameter file
    event loaded;

    initial begin
        string path;
        if ($value$plusargs("params=%s", path))
            read_parameters(path);
        -> loaded;
    end

    task automatic read_parameters(input string path);
        integer file, fields, found;
        string line, name;
        real value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "romsi: cannot open the parameter file %s", path);
        found = 0;
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields != 2)
                $fatal(1, "romsi: %s: not a name and a value: %s", path, line);
            found = found + 1;
            if (name == "cref_unit") cref_unit = value;
            else if (name == "cf_unit") cf_unit = value;
            else if (name == "cres") cres = value;
            else if (name == "feedback_parasitic") feedback_parasitic = value;
            else if (name == "n_parasitic") n_parasitic = value;
            else if (name == "ota_gain") ota_gain = value;
            else if (name == "ota_offset") ota_offset = value;
            else if (name == "loop_time") loop_time = value;
            else if (name == "n_offset") n_offset = value;
            else if (name == "reset_charge") reset_charge = value;
            else if (name == "float_gap") float_gap = value;
            else if (name == "excite_resistance") excite_resistance = value;
            else if (name == "buffer_offset") buffer_offset = value;
            else if (name == "buffer_gain") buffer_gain = value;
            else if (name == "swing_low") swing_low = value;
            else if (name == "swing_headroom") swing_headroom = value;
            else if (name == "brownout") brownout = value;
            else $fatal(1, "romsi: %s: unknown parameter %s", path, name);
        end
        $fclose(file);
        if (found != 17)
            $fatal(1, "romsi: %s holds %0d parameters, the model needs 17", path, found);
    endtask

    // switch phases
    // The clock generator holds phase 1 while run is low, so phase 2 is run and clock low.
    wire amplify = bias_en && run && !clk;

    // charge state of phase 2
    logic [7:0] cref_active;
    logic [4:0] cf_active;
    logic resistive;
    real q_reference, q_removed, csen_reset, vres_sampled, phase2_start;
    logic amplifying = 1'b0;
    logic tick = 1'b0;

    function automatic real c_feedback(input logic [4:0] code);
        return cf_unit*(code + 1) + feedback_parasitic;
    endfunction

    // output less vref at the end of phase 2
    function automatic real transfer();
        real c_reference, c_resistive, c_total, padtop_reset, q_sensor, q_resistive, q_leak;
        real deficit, elapsed;

        c_reference = cref_unit*cref_active;
        c_resistive = resistive ? cres : 0.0;
        c_total = csen + c_reference + c_resistive + c_feedback(cf_active) + cp1 + n_parasitic;

        // sensor charge since phase 1, padtop from avss to vexc, or held at vexc in the resistive mode
        padtop_reset = resistive ? vexc : 0.0;
        q_sensor = csen*(vexc - vref) - csen_reset*(padtop_reset - vref);

        // Cres charge, its bottom plate from vres to vref
        q_resistive = c_resistive*(vref - vres_sampled);

        // drain of N through Gs while N floats, while padtop rises, and after
        elapsed = ($realtime - phase2_start)*1e-9;
        deficit = resistive ? 0.0 : vexc*(float_gap + excite_resistance*(cp2 + csen));
        q_leak = gs*(deficit + (vref - vexc)*elapsed);

        return (q_reference - q_sensor - q_resistive - reset_charge + q_leak + c_total*n_offset
                - q_removed)
               / (c_feedback(cf_active) + c_total/ota_gain + gs*loop_time);
    endfunction

    // start phase 2 from the codes, mode and inputs of the moment
    task automatic start_amplify();
        cref_active = cref;
        cf_active = cf;
        resistive = mode_held;
        vres_sampled = vres;
        q_reference = cref_unit*cref*vexc;
        q_removed = 0.0;
        csen_reset = csen;
        phase2_start = $realtime;
    endtask

    // follow a code change inside phase 2
    // A Cref unit that joins brings its phase-1 charge and then moves its bottom plate, and one
    // that leaves keeps what it gave. A Cf unit that leaves takes its share of the output charge.
    task automatic follow_codes();
        logic [7:0] cref_joined;
        logic [4:0] cf_left;
        real swing;

        swing = transfer();
        cref_joined = cref & ~cref_active;
        cf_left = cf_active & ~cf;
        q_reference = q_reference + cref_unit*cref_joined*vexc;
        q_removed = q_removed + cf_unit*cf_left*swing;
        cref_active = cref;
        cf_active = cf;
    endtask

    function automatic real clip(input real level, input real low, input real high);
        return level < low ? low : (level > high ? high : level);
    endfunction

    // output
    // clipped is high while the OTA or the buffer holds vout on a limit, so the sample tells
    // nothing of Csen or vres.
    logic clipped = 1'b0;

    function automatic real buffered();
        real out;

        out = amplifying ? vref + transfer() : vref + ota_offset;
        return out + buffer_offset + (buffer_gain - 1.0)*(out - BUFFER_LEVEL);
    endfunction

    task automatic update_output();
        real level;

        if (bias_en !== 1'b1 || avdd < brownout) begin
            vout = 0.0;
            clipped = 1'b0;
        end else begin
            level = buffered();
            vout = clip(level, swing_low, avdd - swing_headroom);
            clipped = level != vout;
        end
    endtask

    // refresh phase 2 for the leak through Gs
    always @(posedge amplify)
        while (amplify) begin
            #(REFRESH);
            tick = !tick;
        end

    always @(amplify, bias_en, cref, cf, avdd, vref, vexc, csen, gs, cp1, cp2, tick, loaded) begin
        if (amplify && !amplifying)
            start_amplify();
        else if (amplify && (cref != cref_active || cf != cf_active))
            follow_codes();
        amplifying = amplify;
        update_output();
    end

endmodule
