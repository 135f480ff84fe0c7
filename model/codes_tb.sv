// ----------------------------------------------------------------------------
// codes_tb.sv  every code in both polarities, real-number model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The DAC stays on and each code is held for 20 us, long past every settling
// time of the model, and read at its end.
module codes_tb;

    real        vdd = 3.3, vddl_level = 1.8;
    real        vddh, vddl, vss, iref, ela, elb;
    logic [5:0] d = 6'd0;
    logic       dac_en = 1'b0, top_a = 1'b0, top_b = 1'b0, bot_a = 1'b0, bot_b = 1'b0;
    logic       dummy = 1'b0, dis = 1'b1;
    logic       safe_l;
    string      out;
    integer     fd, polarity, code;

    stim_core_rn core (
        .vddh (vddh), .vddl (vddl), .vss (vss), .iref (iref), .ela (ela), .elb (elb),
        .d0 (d[0]), .d1 (d[1]), .d2 (d[2]), .d3 (d[3]), .d4 (d[4]), .d5 (d[5]),
        .dac_en (dac_en), .top_a (top_a), .top_b (top_b), .bot_a (bot_a), .bot_b (bot_b),
        .dummy (dummy), .dis (dis), .safe_l (safe_l)
    );

    initial begin
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("vddl=%f", vddl_level));
        if (!$value$plusargs("out=%s", out)) $fatal(1, "codes_tb: +out=FILE is missing");
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "codes_tb: cannot write %s", out);
        vddh = vdd;
        vddl = vddl_level;
        vss = 0.0;
        iref = 29.8e-6;

        #1000;
        dac_en = 1'b1;
        dis = 1'b0;

        // cathodic (polarity 1): TOP_B and BOT_A; anodic (0): TOP_A and BOT_B
        for (polarity = 1; polarity >= 0; polarity--) begin
            top_b = polarity[0];
            bot_a = polarity[0];
            top_a = !polarity[0];
            bot_b = !polarity[0];
            for (code = 0; code < 64; code++) begin
                d = code[5:0];
                #20000;
                $fwrite(fd, "%0d %0d %.12e\n", polarity, code, core.i_load);
            end
        end
        $fclose(fd);
        $finish;
    end

endmodule
