// ----------------------------------------------------------------------------
// model_tb.sv  known-answer bench of the real-number model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// One cathodic-first pulse of 100 us phases with static controls, no
// sequencer, then a phase held while VDDL falls and returns. Results are read
// 1 ns before or after the model's own events.
module model_tb #(
    parameter real RLOAD = 1.0e3,
    parameter real CLOAD = 0.0
);

    real        vddh = 3.3, vddl = 1.8, vss = 0.0, iref = 29.8e-6, ela, elb;
    logic [5:0] d = 6'd63;
    logic       dac_en = 1'b0, top_a = 1'b0, top_b = 1'b0, bot_a = 1'b0, bot_b = 1'b0;
    logic       dummy = 1'b0, dis = 1'b1;
    logic       safe_l;
    real        q_first;

    stim_core_rn #(.RLOAD(RLOAD), .CLOAD(CLOAD)) core (
        .vddh (vddh), .vddl (vddl), .vss (vss), .iref (iref), .ela (ela), .elb (elb),
        .d0 (d[0]), .d1 (d[1]), .d2 (d[2]), .d3 (d[3]), .d4 (d[4]), .d5 (d[5]),
        .dac_en (dac_en), .top_a (top_a), .top_b (top_b), .bot_a (bot_a), .bot_b (bot_b),
        .dummy (dummy), .dis (dis), .safe_l (safe_l)
    );

    initial begin
        // ARM at 1 us, FIRST at 10 us
        #1000;
        dac_en = 1'b1; dis = 1'b0; top_a = 1'b1; dummy = 1'b1;
        #9000;
        top_a = 1'b0; top_b = 1'b1; bot_a = 1'b1; dummy = 1'b0;
        #50000;
        $display("i_first = %.15e", core.i_load);
        $display("overhead_first = %.15e", core.i_overhead);
        $display("ela_first = %.15e", ela);
        $display("elb_first = %.15e", elb);

        // GAP at 110 us, SECOND at 120 us
        #50000;
        bot_a = 1'b0; dummy = 1'b1;
        #9999;
        q_first = core.q_load;
        $display("q_first = %.15e", q_first);
        $display("v_first = %.15e", core.v_cap);
        #1;
        top_b = 1'b0; top_a = 1'b1; bot_b = 1'b1; dummy = 1'b0;
        #50000;
        $display("i_second = %.15e", core.i_load);

        // TAIL at 220 us, DAC off at 222 us, DISCHARGE at 224 us
        #50000;
        top_a = 1'b0; bot_b = 1'b0; dummy = 1'b1;
        #1999;
        $display("q_second = %.15e", core.q_load - q_first);
        $display("q_end = %.15e", core.q_load);
        $display("v_end = %.15e", core.v_cap);
        #1;
        dac_en = 1'b0;
        #2000;
        dis = 1'b1; dummy = 1'b0;

        // The model refreshes every 10 us while the capacitor discharges
        #110001;
        $display("v_decayed = %.15e", core.v_cap);

        // Phase held while VDDL falls below the trip point and returns. A
        // step of VDDL that stays below the trip point refreshes the model.
        dis = 1'b0; dummy = 1'b0; dac_en = 1'b1; top_b = 1'b1; bot_a = 1'b1;
        #39999 $display("i_held = %.15e", core.i_load);
        #1 vddl = 1.2;
        #1;
        $display("safe_lost = %0d", safe_l);
        $display("v_held = %.15e", core.v_cap);
        #39999 vddl = 1.3;
        #1;
        $display("i_safe = %.15e", core.i_load);
        $display("v_safe = %.15e", core.v_cap);
        vddl = 1.8;
        #1 $display("safe_back = %0d", safe_l);
        #40000 $display("i_back = %.15e", core.i_load);

        // Hysteresis of the detector, VDDL falling and then rising
        vddl = 1.46; #1 $display("safe_1v46_falling = %0d", safe_l);
        vddl = 1.45; #1 $display("safe_1v45_falling = %0d", safe_l);
        vddl = 1.49; #1 $display("safe_1v49_rising = %0d", safe_l);
        vddl = 1.50; #1 $display("safe_1v50_rising = %0d", safe_l);
        $finish;
    end

endmodule
