// ----------------------------------------------------------------------------
// pulse_tb.sv  sequencer driving the real-number model, pulses from reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Times follow the pulse bench: the clock rises at 0.5 us and every 1 us
// after, reset is released at 2 us and each trig is 2 us long.
module pulse_tb #(
    parameter real RLOAD = 1.0e3,
    parameter real CLOAD = 0.0
);

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    integer amp = 63, width = 100, gap = 10, dis_len = 50, anodic_first = 0;
    integer pulses = 1;
    real    first_trig_us = 5.0, period_us = 500.0, stop_us = 270.0;
    real    vdd = 3.3, vddl_level = 1.8, iref_level = 29.8e-6;
    string  dump;
    integer fd = 0;

    initial begin
        void'($value$plusargs("amp=%d", amp));
        void'($value$plusargs("width=%d", width));
        void'($value$plusargs("gap=%d", gap));
        void'($value$plusargs("dis_len=%d", dis_len));
        void'($value$plusargs("anodic_first=%d", anodic_first));
        void'($value$plusargs("pulses=%d", pulses));
        void'($value$plusargs("period_us=%f", period_us));
        void'($value$plusargs("stop_us=%f", stop_us));
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("vddl=%f", vddl_level));
        void'($value$plusargs("iref=%f", iref_level));
        if ($value$plusargs("dump=%s", dump)) begin
            fd = $fopen(dump, "w");
            if (fd == 0) $fatal(1, "pulse_tb: cannot write %s", dump);
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer and model
    // ------------------------------------------------------------------------

    logic       clk = 1'b0, rst_n = 1'b0, trig = 1'b0;
    logic [5:0] d;
    logic       dac_en, top_a, top_b, bot_a, bot_b, dummy, dis, busy, safe_l;
    real        vddh, vddl, vss, iref, ela, elb;

    initial begin
        #0;
        vddh = vdd;
        vddl = vddl_level;
        vss  = 0.0;
        iref = iref_level;
    end

    stim_seq sequencer (
        .clk          (clk),
        .rst_n        (rst_n),
        .safe         (safe_l),
        .trig         (trig),
        .amp          (amp[5:0]),
        .width        (width[7:0]),
        .gap          (gap[7:0]),
        .dis_len      (dis_len[7:0]),
        .anodic_first (anodic_first[0]),
        .d            (d),
        .dac_en       (dac_en),
        .top_a        (top_a),
        .top_b        (top_b),
        .bot_a        (bot_a),
        .bot_b        (bot_b),
        .dummy        (dummy),
        .dis          (dis),
        .busy         (busy)
    );

    stim_core_rn #(.RLOAD(RLOAD), .CLOAD(CLOAD)) core (
        .vddh (vddh), .vddl (vddl), .vss (vss), .iref (iref),
        .ela (ela), .elb (elb),
        .d0 (d[0]), .d1 (d[1]), .d2 (d[2]), .d3 (d[3]), .d4 (d[4]), .d5 (d[5]),
        .dac_en (dac_en), .top_a (top_a), .top_b (top_b), .bot_a (bot_a), .bot_b (bot_b),
        .dummy (dummy), .dis (dis), .safe_l (safe_l)
    );

    // ------------------------------------------------------------------------
    // Clock, reset and triggers
    // ------------------------------------------------------------------------

    initial begin
        #500;
        forever begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    end

    initial #2001 rst_n = 1'b1;

    initial begin : triggers
        integer n;
        for (n = 0; n < pulses; n++) begin
            #((first_trig_us + n * period_us) * 1.0e3 + 1.0 - $realtime);
            trig = 1'b1;
            #2000;
            trig = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Waveform, in the columns of the pulse bench's pulse.dat
    // ------------------------------------------------------------------------

    // Each row is (time, value) pairs: load, supply, clk, bot_a, bot_b. A
    // logic edge gets two rows at its time, before and after, so that the
    // measurement finds the edge at that time.
    real  level_clk = 0.0, level_a = 0.0, level_b = 0.0;

    task automatic write_row(input real clk_value, input real a_value, input real b_value);
        real t, supply;
        t = $realtime * 1.0e-9;
        supply = core.i_overhead + ((core.i_load < 0.0) ? -core.i_load : core.i_load);
        $fwrite(fd, "%.15e %.12e %.15e %.12e %.15e %.6e %.15e %.6e %.15e %.6e\n",
                t, core.i_load, t, supply, t, clk_value, t, a_value, t, b_value);
    endtask

    always @(clk or bot_a or bot_b or core.t_last or core.i_load) begin
        if (fd != 0) begin
            if ((clk === 1'b1) * vddl_level != level_clk || (bot_a === 1'b1) * vddl_level != level_a
                || (bot_b === 1'b1) * vddl_level != level_b)
                write_row(level_clk, level_a, level_b);
            level_clk = (clk === 1'b1) * vddl_level;
            level_a = (bot_a === 1'b1) * vddl_level;
            level_b = (bot_b === 1'b1) * vddl_level;
            write_row(level_clk, level_a, level_b);
        end
    end

    // ------------------------------------------------------------------------
    // Charge at the phase marks
    // ------------------------------------------------------------------------

    // With +marks, q_load is printed where BOT_A, BOT_B and DIS rise. The
    // model brings q_load up to date at each of these control edges, so it
    // is read 1 ps later, once the model has run.
    integer marks = 0;

    initial void'($value$plusargs("marks=%d", marks));

    task automatic mark(input string name);
        real t;
        t = $realtime * 1.0e-9;
        #0.001;
        $display("mark %s %.15e %.15e", name, t, core.q_load);
    endtask

    always @(posedge bot_a) if (marks != 0) mark("bot_a");
    always @(posedge bot_b) if (marks != 0) mark("bot_b");
    always @(posedge dis)   if (marks != 0) mark("dis");

    // ------------------------------------------------------------------------
    // End
    // ------------------------------------------------------------------------

    initial begin
        #(stop_us * 1.0e3);
        $display("pulse_tb: end %.6e s, q_load %.12e C, v_cap %.9e V, pulses %0d, updates %0d",
                 $realtime * 1.0e-9, core.q_load, core.v_cap, pulses, core.updates);
        if (fd != 0) $fclose(fd);
        $finish;
    end

endmodule
