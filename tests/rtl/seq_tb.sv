// ----------------------------------------------------------------------------
// seq_tb.sv  self-checking bench of stim_seq around the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_tb;

    // ------------------------------------------------------------------------
    // Sequencer and two loads
    // ------------------------------------------------------------------------

    localparam real CLOAD = 400.0e-9;
    localparam real I_LSB = 1.17e-3 / 63.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       safe, safe_rc;
    logic       trig = 1'b0;
    logic [5:0] amp = 6'd0;
    logic [7:0] width = 8'd0;
    logic [7:0] gap = 8'd0;
    logic [7:0] dis_len = 8'd0;
    logic       anodic_first = 1'b0;
    logic [5:0] d;
    logic       dac_en, top_a, top_b, bot_a, bot_b, dummy, dis, busy;

    // VDDL steps below the detector's trip point to raise SAFE
    localparam real VDDL_NOMINAL = 1.8;
    localparam real VDDL_LOST    = 1.2;

    real vddh = 3.3;
    real vddl = VDDL_NOMINAL;
    real vss  = 0.0;
    real iref = 29.8e-6;
    real ela, elb, ela_rc, elb_rc;

    stim_seq dut (.*);

    // Resistive electrode for the phase charges; its SAFE_L resets the sequencer
    stim_core_rn #(.RLOAD(1.0e3)) core (
        .vddh, .vddl, .vss, .iref, .ela, .elb,
        .d0(d[0]), .d1(d[1]), .d2(d[2]), .d3(d[3]), .d4(d[4]), .d5(d[5]),
        .dac_en, .top_a, .top_b, .bot_a, .bot_b, .dummy, .dis, .safe_l(safe)
    );

    // Electrode with series capacitance for the charge left by a reset
    stim_core_rn #(.RLOAD(1.0e3), .CLOAD(CLOAD)) core_rc (
        .vddh, .vddl, .vss, .iref, .ela(ela_rc), .elb(elb_rc),
        .d0(d[0]), .d1(d[1]), .d2(d[2]), .d3(d[3]), .d4(d[4]), .d5(d[5]),
        .dac_en, .top_a, .top_b, .bot_a, .bot_b, .dummy, .dis, .safe_l(safe_rc)
    );

    always #500 clk = ~clk;

    // ------------------------------------------------------------------------
    // Totals
    // ------------------------------------------------------------------------

    integer failures = 0;
    integer checks   = 0;

    task automatic check(input string name, input logic ok);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL %s, at %0t", name, $realtime);
        end
    endtask

    task automatic report();
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
    endtask

    // ------------------------------------------------------------------------
    // Operation table of the architecture
    // ------------------------------------------------------------------------

    typedef enum int {IDLE, ARM, FIRST, GAP, SECOND, TAIL, DISCHARGE} phase_t;

    typedef struct packed {
        logic [5:0] amp;
        logic [7:0] width;
        logic [7:0] gap;
        logic [7:0] dis_len;
        logic       anodic;
    } settings_t;

    function automatic settings_t settings(input logic [5:0] amp, input logic [7:0] width, input logic [7:0] gap,
                                           input logic [7:0] dis_len, input logic anodic);
        return {amp, width, gap, dis_len, anodic};
    endfunction

    function automatic int phase_cycles(input phase_t phase, input settings_t s);
        case (phase)
            ARM:           return 16;
            FIRST, SECOND: return s.width;
            GAP:           return (s.gap == 8'd0) ? 1 : s.gap;
            TAIL:          return 2;
            DISCHARGE:     return s.dis_len;
            default:       return 0;
        endcase
    endfunction

    // Order: d[5:0] dac_en top_a top_b bot_a bot_b dummy dis busy. The
    // cathodic diagonal is TOP_B with BOT_A, and anodic_first swaps A and B.
    function automatic logic [13:0] expected(input phase_t phase, input int cycle, input settings_t s);
        logic [5:0] code;
        logic       enable, ta, tb, ba, bb, leg, shorted, run;
        {code, enable, ta, tb, ba, bb, leg, shorted, run} = '0;
        run = 1'b1;
        case (phase)
            IDLE:      begin shorted = 1'b1; run = 1'b0; end
            ARM:       begin code = s.amp; enable = 1'b1; ta = ~s.anodic; tb = s.anodic; leg = 1'b1; end
            FIRST:     begin code = s.amp; enable = 1'b1; ta = s.anodic; tb = ~s.anodic;
                             ba = ~s.anodic; bb = s.anodic; end
            GAP:       begin code = s.amp; enable = 1'b1; ta = s.anodic; tb = ~s.anodic; leg = 1'b1; end
            SECOND:    begin code = s.amp; enable = 1'b1; ta = ~s.anodic; tb = s.anodic;
                             ba = s.anodic; bb = ~s.anodic; end
            TAIL:      begin code = s.amp; enable = (cycle == 0); leg = 1'b1; end
            DISCHARGE: shorted = 1'b1;
        endcase
        return {code, enable, ta, tb, ba, bb, leg, shorted, run};
    endfunction

    wire [13:0] outputs = {d, dac_en, top_a, top_b, bot_a, bot_b, dummy, dis, busy};

    localparam logic [13:0] RESET_OUTPUTS = 14'b000000_0_0000_0_1_0;

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    // Two switches of one leg, or both diagonals, never conduct together.
    // Outputs change on clock edges and on reset, so 0.5 ns after a change
    // every register of that step has settled.
    always @(top_a or top_b or bot_a or bot_b) begin
        #0.5;
        check("no leg shorted and no two diagonals",
              !(top_a && bot_a) && !(top_b && bot_b) && !((top_b && bot_a) && (top_a && bot_b)));
    end

    // DAC_EN moves only while no diagonal is on, before and after the edge.
    // A reset drops every output at once and is left out.
    logic diagonal_before = 1'b0;
    logic enable_before   = 1'b0;
    logic reset_seen      = 1'b1;

    always @(negedge rst_n or posedge safe) reset_seen = 1'b1;

    always @(posedge clk) begin
        logic diagonal_now;
        #1;
        diagonal_now = (top_b && bot_a) || (top_a && bot_b);
        if (!reset_seen && rst_n && !safe && dac_en !== enable_before)
            check("DAC_EN moves with no diagonal on", !diagonal_before && !diagonal_now);
        diagonal_before = diagonal_now;
        enable_before   = dac_en;
        reset_seen      = !rst_n || safe;
    end

    // ------------------------------------------------------------------------
    // Pulse against the table
    // ------------------------------------------------------------------------

    task automatic apply(input settings_t s);
        amp          = s.amp;
        width        = s.width;
        gap          = s.gap;
        dis_len      = s.dis_len;
        anodic_first = s.anodic;
    endtask

    task automatic expect_idle(input string name, input int cycles);
        logic ok = 1'b1;
        repeat (cycles) begin
            @(posedge clk);
            #1 if (outputs !== RESET_OUTPUTS) ok = 1'b0;
        end
        check({name, ": outputs stay idle"}, ok);
    endtask

    // Expected phase and cycle of each clock of a pulse. Icarus 13 crashes on
    // a queue declared in an automatic task, so these are the module's.
    int phases[$];
    int cycles[$];

    // trig rises 200 ns after an edge and falls after trig_cycles edges, or
    // is left high where trig_cycles is 0. The pulse is followed cycle by
    // cycle through the table, and the load's charge is taken in each phase.
    // With reset_in set, rst_n falls in the middle cycle of that phase (the
    // first of TAIL, with the DAC still on), or SAFE rises there with by_safe
    // set, and the task returns once the reset is released.
    task automatic pulse(input string name, input settings_t s, input int trig_cycles = 3,
                         input phase_t reset_in = IDLE, input logic by_safe = 1'b0);
        phase_t  phase;
        real     q_at[IDLE:DISCHARGE];
        real     q_start, q_end, q_first, q_second, q_expected, q_tolerance, q_lag;
        int      edges, k;
        logic    ok;

        apply(s);
        @(posedge clk);
        #200 trig = 1'b1;
        q_start = core.q_load;
        if (trig_cycles > 0)
            fork
                begin
                    repeat (trig_cycles) @(posedge clk);
                    #200 trig = 1'b0;
                end
            join_none

        // Width zero starts nothing
        if (s.width == 8'd0) begin
            expect_idle({name, ", width 0"}, 40);
            check({name, ": no charge through the load"}, abs_real(core.q_load - q_start) <= 1.0e-12);
            return;
        end

        // Start from trig through the synchroniser
        edges = 0;
        do begin
            @(posedge clk);
            #1 edges++;
        end while (!busy && edges < 8);
        check({name, ": pulse starts 2 to 4 edges after trig"}, busy && edges >= 2 && edges <= 4);

        // Expected cycles, phase by phase
        phases.delete();
        cycles.delete();
        for (phase_t step = ARM; step <= DISCHARGE; step = step.next()) begin
            for (int c = 0; c < phase_cycles(step, s); c++) begin
                phases.push_back(step);
                cycles.push_back(c);
            end
            if (step == DISCHARGE) break;
        end

        ok = 1'b1;
        for (k = 0; k < phases.size(); k++) begin
            if (k > 0) begin
                @(posedge clk);
                #1;
            end
            phase = phase_t'(phases[k]);
            if (k == 0 || phases[k] != phases[k - 1]) q_at[phase] = core.q_load;
            if (outputs !== expected(phase, cycles[k], s)) begin
                if (ok) $display("  %s: %s cycle %0d gives %b, the table %b", name, phase.name(),
                                 cycles[k], outputs, expected(phase, cycles[k], s));
                ok = 1'b0;
            end
            if (phase == reset_in && cycles[k] == (phase_cycles(reset_in, s) - 1) / 2) begin
                check({name, ": outputs follow the table up to the reset"}, ok);
                reset_now(name, by_safe);
                return;
            end
        end

        @(posedge clk);
        #1 q_end = core.q_load;
        if (outputs !== expected(IDLE, 0, s)) ok = 1'b0;
        check({name, ": outputs follow the table, then idle"}, ok);

        // Sink current through the load in the phases, the dummy leg between.
        // The switches follow their controls by tens of nanoseconds, so each
        // phase's charge is taken up to the onset of the next phase, and GAP
        // and what follows SECOND may carry only that lag.
        q_expected  = s.amp * I_LSB * s.width * 1.0e-6;
        q_tolerance = 0.02 * q_expected + 0.02 * I_LSB * 1.0e-6;
        q_lag       = s.amp * I_LSB * 0.1e-6 + 1.0e-15;
        q_first     = q_at[SECOND] - q_at[FIRST];
        q_second    = q_end - q_at[SECOND];

        $display("  %s: phase charges %0.3f nC and %0.3f nC, in ARM %0.4f nC, GAP %0.4f nC, after SECOND %0.4f nC",
                 name, 1.0e9 * q_first, 1.0e9 * q_second, 1.0e9 * (q_at[FIRST] - q_at[ARM]),
                 1.0e9 * (q_at[SECOND] - q_at[GAP]), 1.0e9 * (q_end - q_at[TAIL]));

        check({name, ": first phase charge"}, abs_real(q_first - (s.anodic ? q_expected : -q_expected)) <= q_tolerance);
        check({name, ": second phase charge"}, abs_real(q_second - (s.anodic ? -q_expected : q_expected)) <= q_tolerance);
        check({name, ": net charge within 1% of a phase"}, abs_real(q_first + q_second) <= 0.01 * q_expected + 1.0e-15);
        check({name, ": no load current in ARM"}, abs_real(q_at[FIRST] - q_at[ARM]) <= 1.0e-15);
        check({name, ": load current in GAP only from the handover"}, abs_real(q_at[SECOND] - q_at[GAP]) <= q_lag);
        check({name, ": load current after SECOND only from the handover"}, abs_real(q_end - q_at[TAIL]) <= q_lag);
    endtask

    function automatic real abs_real(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    // ------------------------------------------------------------------------
    // Reset during a pulse
    // ------------------------------------------------------------------------

    // rst_n falls, or VDDL drops below the trip point, 300 ns after an edge
    // and is held while the electrode with series capacitance discharges
    // through the load and the closed switch, 12 time constants of 1 kOhm and
    // 400 nF. rst_n stays high through SAFE.
    localparam int RESET_CYCLES = 5000;

    task automatic reset_now(input string name, input logic by_safe);
        logic ok = 1'b1;
        real  q_reset;
        if (by_safe) begin
            #300 vddl = VDDL_LOST;
            #1 check({name, ": SAFE rises in both models, rst_n high"},
                     safe === 1'b1 && safe_rc === 1'b1 && rst_n === 1'b1);
        end else begin
            #300 rst_n = 1'b0;
            #1;
        end
        check({name, ": every output at its reset value at once"}, outputs === RESET_OUTPUTS);
        q_reset = CLOAD * core_rc.v_cap;
        repeat (RESET_CYCLES) begin
            @(posedge clk);
            #1 if (outputs !== RESET_OUTPUTS) ok = 1'b0;
        end
        check({name, ": outputs held in reset"}, ok);
        check({name, ": electrodes shorted"}, abs_real(ela - elb) <= 1.0e-3 && abs_real(ela_rc - elb_rc) <= 1.0e-3);
        $display("  %s: electrode charge %0.3f nC at the reset, %0.6f nC after %0d us", name,
                 1.0e9 * q_reset, 1.0e9 * CLOAD * core_rc.v_cap, RESET_CYCLES);
        check({name, ": electrode charge back to zero"}, abs_real(CLOAD * core_rc.v_cap) <= 10.0e-12);
        if (by_safe) begin
            @(negedge clk) vddl = VDDL_NOMINAL;
            #1 check({name, ": SAFE falls in both models"}, safe === 1'b0 && safe_rc === 1'b0);
        end else begin
            @(negedge clk) rst_n = 1'b1;
        end
        expect_idle({name, ", after release"}, 8);
    endtask

    // ------------------------------------------------------------------------
    // SAFE outside a pulse, with rst_n, and across its hysteresis
    // ------------------------------------------------------------------------

    settings_t nominal;
    settings_t s;

    task automatic safe_idle();
        @(posedge clk);
        #300 vddl = VDDL_LOST;
        #1 check("SAFE in IDLE: SAFE rises", safe === 1'b1);
        repeat (3) @(posedge clk);
        #200 trig = 1'b1;
        repeat (3) @(posedge clk);
        #200 trig = 1'b0;
        expect_idle("SAFE in IDLE, trig inside SAFE", 10);
        #200 trig = 1'b1;
        repeat (5) @(posedge clk);
        @(negedge clk) vddl = VDDL_NOMINAL;
        #1 check("SAFE in IDLE: SAFE falls", safe === 1'b0);
        expect_idle("SAFE in IDLE, trig held across the release", 20);
        @(posedge clk);
        #200 trig = 1'b0;
        repeat (5) @(posedge clk);
        pulse("after SAFE in IDLE", nominal);
    endtask

    // rst_n falls, SAFE rises, and one of them is released while the other
    // still holds the sequencer; a trig on the way starts nothing.
    task automatic safe_with_reset(input logic safe_first);
        string name = safe_first ? "SAFE released before rst_n" : "rst_n released before SAFE";
        @(posedge clk);
        #300 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #300 vddl = VDDL_LOST;
        #1 check({name, ": SAFE rises in reset"}, safe === 1'b1 && outputs === RESET_OUTPUTS);
        repeat (3) @(posedge clk);
        if (safe_first) @(negedge clk) vddl = VDDL_NOMINAL;
        else            @(negedge clk) rst_n = 1'b1;
        @(posedge clk);
        #200 trig = 1'b1;
        repeat (3) @(posedge clk);
        #200 trig = 1'b0;
        expect_idle({name, ", one reset still held"}, 20);
        if (safe_first) @(negedge clk) rst_n = 1'b1;
        else            @(negedge clk) vddl = VDDL_NOMINAL;
        #1 check({name, ": both released"}, safe === 1'b0 && rst_n === 1'b1);
        expect_idle({name, ", after both"}, 8);
        pulse({"after ", name}, nominal);
    endtask

    // VDDL falls in steps of 10 mV a cycle from FIRST on. Above the trip
    // point the pulse runs on, below it SAFE ends it, and on the way back it
    // stays high until VDDL is past the release point.
    task automatic safe_hysteresis();
        settings_t s = nominal;
        real       trip_at, release_at;
        logic      ok = 1'b1;
        apply(s);
        @(posedge clk);
        #200 trig = 1'b1;
        repeat (3) @(posedge clk);
        #200 trig = 1'b0;
        wait (bot_a === 1'b1);
        @(posedge clk);
        while (safe !== 1'b1) begin
            #300 vddl = vddl - 0.01;
            #1 if (safe !== 1'b1 && outputs !== expected(FIRST, 0, s)) ok = 1'b0;
            @(posedge clk);
        end
        trip_at = vddl;
        check("VDDL stepped down: the phase runs until SAFE", ok);
        #1 check("VDDL stepped down: SAFE resets", outputs === RESET_OUTPUTS);
        check("VDDL stepped down: SAFE below the trip point only",
              trip_at < core.SAFE_TRIP && trip_at > core.SAFE_TRIP - 0.01);
        repeat (20) @(posedge clk);
        ok = 1'b1;
        while (safe !== 1'b0) begin
            #300 vddl = vddl + 0.01;
            #1 if (outputs !== RESET_OUTPUTS) ok = 1'b0;
            @(posedge clk);
        end
        release_at = vddl;
        check("VDDL stepped up: outputs held until the release", ok);
        check("VDDL stepped up: SAFE falls above the release point only",
              release_at > core.SAFE_TRIP + core.SAFE_HYSTERESIS
              && release_at < core.SAFE_TRIP + core.SAFE_HYSTERESIS + 0.01);
        vddl = VDDL_NOMINAL;
        expect_idle("VDDL stepped up, after the release", 8);
        $display("  VDDL steps: SAFE rose at %0.3f V and fell at %0.3f V", trip_at, release_at);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 0, " ns", 0);
        nominal = settings(6'd63, 8'd100, 8'd10, 8'd50, 1'b0);

        // From reset
        repeat (3) @(posedge clk);
        #300 rst_n = 1'b1;
        expect_idle("after reset", 4);

        // Nominal, both polarities
        pulse("nominal", nominal);
        s = nominal; s.anodic = 1'b1;
        pulse("anodic_first", s);

        // Settings at their limits
        s = nominal; s.width = 8'd0;   pulse("width 0", s);
        s = nominal; s.width = 8'd1;   pulse("width 1", s);
        s = nominal; s.width = 8'd255; s.anodic = 1'b1; pulse("width 255", s);
        s = nominal; s.gap = 8'd0;     pulse("gap 0", s);
        s = nominal; s.gap = 8'd255;   pulse("gap 255", s);
        s = nominal; s.dis_len = 8'd0; pulse("dis_len 0", s);
        s = nominal; s.dis_len = 8'd255; pulse("dis_len 255", s);
        s = nominal; s.amp = 6'd0;     pulse("amp 0", s);
        s = nominal; s.amp = 6'd1;     pulse("amp 1", s);
        pulse("shortest pulse", settings(6'd63, 8'd1, 8'd0, 8'd0, 1'b1));

        // Settings changed during a pulse wait for the next one
        fork
            pulse("settings held", nominal);
            begin
                repeat (30) @(posedge clk);
                #100 apply(settings(6'd5, 8'd7, 8'd0, 8'd3, 1'b1));
            end
        join

        // trig held high: one pulse, nothing more while it stays high
        pulse("trig held", nominal, 0);
        expect_idle("trig still high after the pulse", 200);
        check("trig still high after the pulse", trig === 1'b1);
        @(posedge clk);
        #200 trig = 1'b0;
        repeat (5) @(posedge clk);

        // trig repeated, one pulse each
        s = nominal; s.width = 8'd20; s.dis_len = 8'd5;
        pulse("repeated, first", s);
        pulse("repeated, second", s);
        pulse("repeated, third", s);

        // trig during a pulse: rising in FIRST and in GAP, and held from
        // DISCHARGE past the pulse's end
        fork
            pulse("trig during a pulse", nominal);
            begin
                repeat (40) @(posedge clk);
                #100 trig = 1'b1;
                check("trig rises in FIRST", bot_a === 1'b1);
                repeat (3) @(posedge clk);
                #100 trig = 1'b0;
                repeat (80) @(posedge clk);
                #100 trig = 1'b1;
                check("trig rises in GAP", dummy === 1'b1 && top_b === 1'b1);
                repeat (3) @(posedge clk);
                #100 trig = 1'b0;
                repeat (110) @(posedge clk);
                #100 trig = 1'b1;
                check("trig rises in DISCHARGE", dis === 1'b1 && busy === 1'b1);
            end
        join
        expect_idle("trig risen in DISCHARGE, still high", 40);
        @(posedge clk);
        #200 trig = 1'b0;
        repeat (5) @(posedge clk);

        // Reset in each phase, series capacitance on the second load
        s = settings(6'd32, 8'd40, 8'd10, 8'd20, 1'b0);
        for (phase_t phase = ARM; phase <= DISCHARGE; phase = phase.next()) begin
            pulse({"reset in ", phase.name()}, s, 3, phase);
            if (phase == DISCHARGE) break;
        end

        // Reset with trig held high, released with trig still high
        s.anodic = 1'b1;
        pulse("reset with trig held", s, 0, SECOND);
        expect_idle("trig held across the release", 20);
        @(posedge clk);
        #200 trig = 1'b0;
        repeat (5) @(posedge clk);

        // SAFE in each phase, rst_n high throughout
        s = settings(6'd32, 8'd40, 8'd10, 8'd20, 1'b0);
        for (phase_t phase = ARM; phase <= DISCHARGE; phase = phase.next()) begin
            pulse({"SAFE in ", phase.name()}, s, 3, phase, 1'b1);
            if (phase == DISCHARGE) break;
        end
        s.anodic = 1'b1;
        pulse("SAFE in SECOND, anodic first", s, 3, SECOND, 1'b1);

        // SAFE in IDLE: a trig inside SAFE, and one held across its release,
        // start nothing
        safe_idle();

        // SAFE and rst_n overlapping, each released first
        safe_with_reset(1'b1);
        safe_with_reset(1'b0);

        // VDDL through the detector's hysteresis in FIRST
        safe_hysteresis();

        // Back to work after the resets
        pulse("after the resets", nominal);

        report();
        $finish;
    end

    // Hung bench
    initial begin
        #200_000_000;
        check("bench ends within 200 ms", 1'b0);
        report();
        $finish;
    end

endmodule
