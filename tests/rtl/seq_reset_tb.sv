// ----------------------------------------------------------------------------
// seq_reset_tb.sv  reset of stim_seq from unknown inputs, Icarus
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_reset_tb;

    // ------------------------------------------------------------------------
    // Two sequencers, one reset by rst_n and one by SAFE
    // ------------------------------------------------------------------------

    // Both start with every register unknown, as after power-up or a VDDL
    // loss, and share every input but their resets.
    logic       clk = 1'b0;
    logic       host_rst_n, host_safe;
    logic       safe;
    logic       trig;
    logic [5:0] amp;
    logic [7:0] width;
    logic [7:0] gap;
    logic [7:0] dis_len;
    logic       anodic_first;

    localparam int OUTPUTS = 14;

    // Bits: d[5:0] dac_en top_a top_b bot_a bot_b dummy dis busy of each
    wire [OUTPUTS-1:0] host_outputs, safe_outputs;

    stim_seq by_rst_n (
        .clk, .rst_n (host_rst_n), .safe (host_safe), .trig, .amp, .width, .gap, .dis_len, .anodic_first,
        .d (host_outputs[13:8]), .dac_en (host_outputs[7]), .top_a (host_outputs[6]),
        .top_b (host_outputs[5]), .bot_a (host_outputs[4]), .bot_b (host_outputs[3]),
        .dummy (host_outputs[2]), .dis (host_outputs[1]), .busy (host_outputs[0])
    );

    stim_seq by_safe (
        .clk, .rst_n (1'b1), .safe, .trig, .amp, .width, .gap, .dis_len, .anodic_first,
        .d (safe_outputs[13:8]), .dac_en (safe_outputs[7]), .top_a (safe_outputs[6]),
        .top_b (safe_outputs[5]), .bot_a (safe_outputs[4]), .bot_b (safe_outputs[3]),
        .dummy (safe_outputs[2]), .dis (safe_outputs[1]), .busy (safe_outputs[0])
    );

    wire [2*OUTPUTS-1:0] outputs = {safe_outputs, host_outputs};

    always #500 clk = ~clk;

    // ------------------------------------------------------------------------
    // Output bits and their names
    // ------------------------------------------------------------------------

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
    logic [2*OUTPUTS-1:0] unknown = '0;
    integer               samples = 0;

    task automatic sample(input string when);
        string reset;
        samples++;
        for (int k = 0; k < 2 * OUTPUTS; k++)
            if ((outputs[k] === 1'bx || outputs[k] === 1'bz) && !unknown[k]) begin
                unknown[k] = 1'b1;
                if (k < OUTPUTS) reset = "rst_n";
                else             reset = "safe";
                $display("unknown %s (%b) %s, reset by %s, at %0t", output_name(k % OUTPUTS), outputs[k],
                         when, reset, $realtime);
            end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 0, " ns", 0);

        host_rst_n   = 1'bx;
        host_safe    = 1'bx;
        safe         = 1'bx;
        trig         = 1'bx;
        amp          = 'x;
        width        = 'x;
        gap          = 'x;
        dis_len      = 'x;
        anodic_first = 1'bx;

        // Each reset comes before the first rising edge. Icarus runs the else
        // branch of a register whose reset is unknown, and the case default
        // turns an unknown state into IDLE, so an edge before the reset would
        // clean a register that the reset misses.
        #200 host_rst_n = 1'b0;
        safe = 1'b1;
        #1 sample("1 ns after the reset");

        // Held in reset through clock edges, inputs still unknown
        repeat (8) begin
            @(posedge clk);
            #1 sample("in reset, inputs unknown");
        end

        // Inputs known, both resets released with trig low
        host_safe    = 1'b0;
        trig         = 1'b0;
        amp          = 6'd63;
        width        = 8'd100;
        gap          = 8'd10;
        dis_len      = 8'd50;
        anodic_first = 1'b0;
        @(negedge clk);
        host_rst_n = 1'b1;
        safe       = 1'b0;
        repeat (20) begin
            @(posedge clk);
            #1 sample("after release");
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
