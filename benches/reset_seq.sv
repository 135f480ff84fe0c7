// ----------------------------------------------------------------------------
// reset_seq.sv  the sequencer's outputs for the reset bench, as a d_source file
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The reset bench drives the stage with what stim_seq puts out when it is
// reset in GAP. No input of the sequencer depends on the analog stage, so its
// outputs are simulated here first, in Icarus, and the bench replays them
// through the same bridges. In d_cosim the Icarus shim cannot go back in time
// when ngspice rejects a time step, and the run stopped with a time reversal.
//
// Settings: amp 63, width 100, gap 40, dis_len 50, cathodic first. The clock
// rises at 0.5 us and every microsecond after, rst_n rises at 2 us, trig is
// high from 5 us to 7 us, and rst_n falls at 143 us, in the middle of GAP.
// The clock stops after 160 cycles, so the decay after the reset runs with no
// clock event. VDDL is steady in the reset bench, so SAFE stays low. Each change of the outputs is one line of sequence.txt: its
// time in seconds, then d5 to d0, dac_en, top_a, top_b, bot_a, bot_b, dummy,
// dis and busy.
module reset_seq;

    logic       clk   = 1'b0;
    logic       rst_n;
    logic       trig  = 1'b0;
    logic [5:0] d;
    logic       dac_en, top_a, top_b, bot_a, bot_b, dummy, dis, busy;

    stim_seq sequencer (
        .clk          (clk),
        .rst_n        (rst_n),
        .safe         (1'b0),
        .trig         (trig),
        .amp          (6'd63),
        .width        (8'd100),
        .gap          (8'd40),
        .dis_len      (8'd50),
        .anodic_first (1'b0),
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

    wire [13:0] outputs = {d, dac_en, top_a, top_b, bot_a, bot_b, dummy, dis, busy};

    initial begin
        #500;
        repeat (160) begin
            clk = 1'b1;
            #500 clk = 1'b0;
            #500;
        end
    end

    // rst_n goes from unknown to low at 0, an edge that resets the sequencer
    initial begin
        rst_n = 1'b0;
        #2000   rst_n = 1'b1;
        #3000   trig  = 1'b1;
        #2000   trig  = 1'b0;
        #136000 rst_n = 1'b0;
        #20000  $finish;
    end

    // All changes of one time step are written as one line, 1 ns later
    integer file;
    initial begin
        file = $fopen("sequence.txt", "w");
        if (file == 0) begin
            $display("Error: cannot write sequence.txt");
            $fatal(1);
        end
        #1 write_line(0.0);
        forever begin
            @(outputs);
            #1 write_line($realtime - 1.0);
        end
    end

    task automatic write_line(input real at_ns);
        if ($isunknown(outputs)) begin
            $display("Error: unknown output at %0.3f ns: %b", at_ns, outputs);
            $fatal(1);
        end
        $fwrite(file, "%0.9e", at_ns * 1e-9);
        for (int k = 13; k >= 0; k--)
            $fwrite(file, " %bs", outputs[k]);
        $fwrite(file, "\n");
        $fflush(file);
    endtask

endmodule
