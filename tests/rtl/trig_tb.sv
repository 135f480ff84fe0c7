// ----------------------------------------------------------------------------
// trig_tb.sv  trigger cases of stim_seq in Icarus
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trig_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       safe = 1'b0;
    logic       trig = 1'b0;
    logic [5:0] amp = 6'd63;
    logic [7:0] width = 8'd100;
    logic [7:0] gap = 8'd10;
    logic [7:0] dis_len = 8'd50;
    logic       anodic_first = 1'b0;
    logic [5:0] d;
    logic       dac_en, top_a, top_b, bot_a, bot_b, dummy, dis, busy;

    integer failures = 0;
    integer checks = 0;
    integer pulses = 0;
    integer first_cycles = 0;

    stim_seq dut (.*);

    always #500 clk = ~clk;

    // Pulses are counted on the cathodic diagonal, which is the first phase
    // here, and its length in clock cycles.
    always @(posedge top_b) pulses++;
    always @(posedge clk) if (bot_a) first_cycles++;

    task automatic check(input string name, input logic ok);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", name);
        end
    endtask

    task automatic request(input integer hold_ns);
        #200 trig = 1'b1;
        #(hold_ns) trig = 1'b0;
    endtask

    task automatic wait_idle();
        @(posedge clk);
        while (busy) @(posedge clk);
        repeat (3) @(posedge clk);
    endtask

    initial begin
        // Released between edges, and two edges before the first trig, so
        // the synchroniser has left its reset value of ones
        repeat (3) @(posedge clk);
        #300 rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // Held trig: one request, one pulse, however long trig stays high.
        pulses = 0;
        request(1000000);
        wait_idle();
        check("held trig gives one pulse", pulses == 1);

        // Trig during a pulse is ignored.
        pulses = 0;
        request(3000);
        #59800 request(3000);
        wait_idle();
        check("trig during a pulse is ignored", pulses == 1);

        // Width zero starts nothing.
        pulses = 0;
        width = 8'd0;
        request(3000);
        repeat (40) @(posedge clk);
        check("width zero starts no pulse", pulses == 0 && !busy);
        width = 8'd100;

        // Gap zero runs as one cycle, with no overlap of the diagonals.
        pulses = 0;
        gap = 8'd0;
        first_cycles = 0;
        request(3000);
        wait_idle();
        check("gap zero still gives one pulse", pulses == 1);
        check("first phase lasts width cycles", first_cycles == 100);
        gap = 8'd10;

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    // Both diagonals, or a top and bottom of one leg, never conduct together.
    always @(posedge clk)
        if ((top_a && top_b) || (bot_a && bot_b) || (top_a && bot_a) || (top_b && bot_b)) begin
            failures++;
            $display("FAIL overlap of switches at %0t", $time);
        end

endmodule
