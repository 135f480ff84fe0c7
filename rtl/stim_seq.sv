// ----------------------------------------------------------------------------
// stim_seq.sv  biphasic pulse sequencer of the Torvel stage
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module stim_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       safe,
    input  logic       trig,
    input  logic [5:0] amp,
    input  logic [7:0] width,
    input  logic [7:0] gap,
    input  logic [7:0] dis_len,
    input  logic       anodic_first,
    output logic [5:0] d,
    output logic       dac_en,
    output logic       top_a,
    output logic       top_b,
    output logic       bot_a,
    output logic       bot_b,
    output logic       dummy,
    output logic       dis,
    output logic       busy
);

    // --------------------------------------------------------------------------
    // States and fixed lengths
    // --------------------------------------------------------------------------

    typedef enum logic [2:0] {
        IDLE      = 3'd0,
        ARM       = 3'd1,
        FIRST     = 3'd2,
        GAP       = 3'd3,
        SECOND    = 3'd4,
        TAIL      = 3'd5,
        DISCHARGE = 3'd6
    } state_t;

    localparam logic [7:0] ARM_CYCLES  = 8'd16;
    localparam logic [7:0] TAIL_CYCLES = 8'd2;

    state_t     state;
    logic [7:0] count;
    logic [5:0] amp_q;
    logic [7:0] width_q;
    logic [7:0] gap_q;
    logic [7:0] dis_len_q;
    logic       anodic_q;

    // --------------------------------------------------------------------------
    // Reset
    // --------------------------------------------------------------------------

    // SAFE comes from the stage's VDDL detector and resets the sequencer beside
    // rst_n, so flops that wake in any state after a VDDL loss are held until
    // VDDL is back. SAFE falls with no relation to the clock, yet its release
    // needs no synchroniser: in IDLE with no trig edge every register keeps
    // its reset value except the trig synchroniser, whose reset value of ones
    // can hide a trig edge but never make one.
    logic reset_n;

    assign reset_n = rst_n & ~safe;

    // --------------------------------------------------------------------------
    // Trigger edge
    // --------------------------------------------------------------------------

    // trig comes from the host without a clock of its own, so it is
    // synchronised first. Only a rising edge seen in IDLE starts a pulse, so a
    // trig still held high when a pulse ends does not fire again.
    logic [2:0] trig_sync;
    logic       trig_edge;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) trig_sync <= 3'b111;
        else          trig_sync <= {trig_sync[1:0], trig};

    assign trig_edge = trig_sync[1] & ~trig_sync[2];

    // --------------------------------------------------------------------------
    // Phase sequence
    // --------------------------------------------------------------------------

    logic   last;
    logic   start;
    state_t next;

    assign last  = (count == 8'd1);
    assign start = (state == IDLE) && trig_edge && (width != 8'd0);

    always_comb begin
        next = state;
        case (state)
            IDLE:      if (start) next = ARM;
            ARM:       if (last) next = FIRST;
            FIRST:     if (last) next = GAP;
            GAP:       if (last) next = SECOND;
            SECOND:    if (last) next = TAIL;
            TAIL:
                if (last && dis_len_q == 8'd0) next = IDLE;
                else if (last)                 next = DISCHARGE;
            DISCHARGE: if (last) next = IDLE;
            default:   next = IDLE;
        endcase
    end

    function automatic logic [7:0] cycles(state_t phase);
        case (phase)
            ARM:       return ARM_CYCLES;
            FIRST:     return width_q;
            GAP:       return gap_q;
            SECOND:    return width_q;
            TAIL:      return TAIL_CYCLES;
            DISCHARGE: return dis_len_q;
            default:   return 8'd0;
        endcase
    endfunction

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            count <= 8'd0;
        end else begin
            state <= next;
            if (next != state) count <= cycles(next);
            else if (count != 8'd0) count <= count - 8'd1;
        end
    end

    // Settings are taken at the start, so a change during a pulse waits for
    // the next one. A gap of zero would hand one diagonal straight to the
    // other and overlap all four switches, so it is run as one cycle.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            amp_q     <= 6'd0;
            width_q   <= 8'd0;
            gap_q     <= 8'd1;
            dis_len_q <= 8'd0;
            anodic_q  <= 1'b0;
        end else if (start) begin
            amp_q     <= amp;
            width_q   <= width;
            gap_q     <= (gap == 8'd0) ? 8'd1 : gap;
            dis_len_q <= dis_len;
            anodic_q  <= anodic_first;
        end
    end

    // --------------------------------------------------------------------------
    // Registered outputs
    // --------------------------------------------------------------------------

    // Outputs follow the next state, so each control changes exactly on the
    // clock edge that changes the phase, with no decode glitch.
    logic phase_next;
    logic cathodic_next;
    logic anodic_next;
    logic first_top_next;
    logic second_top_next;

    assign phase_next    = (next == FIRST) || (next == SECOND);
    assign anodic_next   = (state == IDLE) ? anodic_first : anodic_q;
    assign cathodic_next = (next == FIRST) ? ~anodic_next : anodic_next;

    // A top switch holds both electrodes near VDDH from ARM to SECOND, so at
    // each phase onset the swinging electrode discharges into the sink instead
    // of charging through the load. ARM uses the second phase's top, so both
    // onsets hand one top over to the other and are delayed alike by the
    // driver's hold time. No top is on in TAIL, because a top that opens as
    // DISCHARGE begins kicks a current through the load. The two tops are
    // never on in one state, or a real electrode would discharge through them.
    assign first_top_next  = (next == FIRST) || (next == GAP);
    assign second_top_next = (next == ARM) || (next == SECOND);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            d      <= 6'd0;
            dac_en <= 1'b0;
            top_a  <= 1'b0;
            top_b  <= 1'b0;
            bot_a  <= 1'b0;
            bot_b  <= 1'b0;
            dummy  <= 1'b0;
            dis    <= 1'b1;
            busy   <= 1'b0;
        end else begin
            d      <= (next == IDLE || next == DISCHARGE) ? 6'd0 :
                      (state == IDLE) ? amp : amp_q;
            // The DAC turns off in the second TAIL cycle, while the dummy
            // leg still holds the sink current.
            dac_en <= (next == ARM) || (next == GAP) || phase_next ||
                      (next == TAIL && state != TAIL);
            dummy  <= (next == ARM) || (next == GAP) || (next == TAIL);
            top_a  <= (first_top_next && anodic_next) || (second_top_next && !anodic_next);
            top_b  <= (first_top_next && !anodic_next) || (second_top_next && anodic_next);
            bot_a  <= phase_next && cathodic_next;
            bot_b  <= phase_next && !cathodic_next;
            dis    <= (next == IDLE || next == DISCHARGE);
            busy   <= (next != IDLE);
        end
    end

endmodule
