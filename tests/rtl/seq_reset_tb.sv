// ----------------------------------------------------------------------------
// seq_reset_tb.sv  reset of stim_seq from unknown inputs, Icarus
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       trig;
    logic [5:0] amp;
    logic [7:0] width;
    logic [7:0] gap;
    logic [7:0] dis_len;
    logic       anodic_first;
    logic [5:0] d;
    logic       dac_en, top_a, top_b, bot_a, bot_b, dummy, dis, busy;

    stim_seq dut (.*);

    always #500 clk = ~clk;

    // ------------------------------------------------------------------------
    // Output bits and their names
    // ------------------------------------------------------------------------

    localparam int OUTPUTS = 14;

    wire [OUTPUTS-1:0] outputs = {d, dac_en, top_a, top_b, bot_a, bot_b, dummy, dis, busy};

    function automatic string output_name(input int bit_index);
        case (bit_index)
            13, 12, 11, 10, 9, 8: return $sformatf("d[%0d]", bit_index - 8);
            7:       return "dac_en";
            6:       return "top_a";
            5:       return "top_b";
            4:       return "bot_a";
            3:       return "bot_b";
            2:       return "dummy";
            1:       return "dis";
            default: return "busy";
        endcase
    endfunction

    // A bit counts once, however often it is seen unknown
    logic [OUTPUTS-1:0] unknown = '0;
    integer             samples = 0;

    task automatic sample(input string when);
        samples++;
        for (int k = 0; k < OUTPUTS; k++)
            if ((outputs[k] === 1'bx || outputs[k] === 1'bz) && !unknown[k]) begin
                unknown[k] = 1'b1;
                $display("unknown %s (%b) %s, at %0t", output_name(k), outputs[k], when, $realtime);
            end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 0, " ns", 0);

        rst_n        = 1'bx;
        trig         = 1'bx;
        amp          = 'x;
        width        = 'x;
        gap          = 'x;
        dis_len      = 'x;
        anodic_first = 1'bx;

        // rst_n falls before the first rising edge. Icarus runs the else
        // branch of a register whose reset is unknown, and the case default
        // turns an unknown state into IDLE, so an edge before the reset would
        // clean a register that the reset misses.
        #200 rst_n = 1'b0;
        #1   sample("1 ns after rst_n fell");

        // Held in reset through clock edges, inputs still unknown
        repeat (8) begin
            @(posedge clk);
            #1 sample("in reset, inputs unknown");
        end

        // Inputs known, reset released with trig low
        trig         = 1'b0;
        amp          = 6'd63;
        width        = 8'd100;
        gap          = 8'd10;
        dis_len      = 8'd50;
        anodic_first = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (20) begin
            @(posedge clk);
            #1 sample("after release");
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
