// ----------------------------------------------------------------------------
// stim_seq_cosim.sv  one-vector wrapper of stim_seq for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim keeps vector order but not separate ports, so the sequencer is seen
// through one input and one output vector. The Icarus shim drops inputs past
// 32 bits, so dis_len and anodic_first are set when the bench compiles this
// wrapper (iverilog -P).
module stim_seq_cosim #(
    parameter logic [7:0] DIS_LEN      = 8'd50,
    parameter logic       ANODIC_FIRST = 1'b0
) (
    input  logic [25:0] in_bits,
    output logic [13:0] out_bits
);

    stim_seq sequencer (
        .clk          (in_bits[25]),
        .rst_n        (in_bits[24]),
        .safe         (in_bits[23]),
        .trig         (in_bits[22]),
        .amp          (in_bits[21:16]),
        .width        (in_bits[15:8]),
        .gap          (in_bits[7:0]),
        .dis_len      (DIS_LEN),
        .anodic_first (ANODIC_FIRST),
        .d            (out_bits[13:8]),
        .dac_en       (out_bits[7]),
        .top_a        (out_bits[6]),
        .top_b        (out_bits[5]),
        .bot_a        (out_bits[4]),
        .bot_b        (out_bits[3]),
        .dummy        (out_bits[2]),
        .dis          (out_bits[1]),
        .busy         (out_bits[0])
    );

endmodule
