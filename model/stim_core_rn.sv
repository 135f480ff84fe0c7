// ----------------------------------------------------------------------------
// stim_core_rn.sv  real-number model of the Torvel output stage
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// SAFE rises when VDDL falls below SAFE_TRIP and falls when VDDL rises above
// SAFE_TRIP + SAFE_HYSTERESIS, with no delay. By default these two are the
// values of the rows supply_trip and supply_release at tt. While SAFE is high
// every switch is open, the DAC is off and the discharge switch is closed, as
// in the stage. Not modelled: the level shifters' thresholds, noise, mismatch
// and leakage. A control that is not 1 counts as 0, so X and Z leave a switch
// open.

module stim_core_rn #(
    parameter real RLOAD           = 1.0e3,    // electrode resistance, ohm
    parameter real CLOAD           = 0.0,      // series electrode capacitance, F (0: none)
    parameter real SAFE_TRIP       = 1.4525,   // VDDL falling at which SAFE rises, V
    parameter real SAFE_HYSTERESIS = 0.0393    // V above SAFE_TRIP at which SAFE falls
) (
    input  real  vddh, vddl, vss,   // V
    input  real  iref,              // A, drawn from the IREF pin (29.8 uA nominal)
    output real  ela, elb,          // V
    input  logic d0, d1, d2, d3, d4, d5,
    input  logic dac_en, top_a, top_b, bot_a, bot_b, dummy, dis,
    output logic safe_l             // SAFE at VDDL levels, the sequencer's reset
);

    // ------------------------------------------------------------------------
    // Parameters, nominal design values
    // ------------------------------------------------------------------------

    // +params=FILE replaces every one of them, each given once as "name value"
    real dac_zero             = 0.0;       // output at code 0, A per A of iref
    real dac_weight0          = 0.0625;    // bit 0, A per A of iref
    real dac_weight1          = 0.125;
    real dac_weight2          = 0.25;
    real dac_weight3          = 0.5;
    real dac_weight4          = 1.0;
    real dac_weight5          = 2.0;
    real dac_on_delay         = 0.2e-6;    // s
    real dac_on_tau           = 1.0e-6;    // s
    real dac_off_delay        = 10.0e-9;   // s
    real dac_off_tau          = 30.0e-9;   // s
    real sink_ratio           = 10.0;
    real sink_slope           = 4.0e-6;    // output conductance, share of the current per V
    real sink_vref            = 2.1;       // SNK at which sink_ratio holds, V
    real sink_compliance      = 0.6;       // lowest SNK that holds the current, V
    real top_resistance       = 25.0;      // ohm
    real bottom_resistance    = 25.0;      // ohm
    real dummy_resistance     = 1050.0;    // VDDH to SNK through the dummy leg, ohm
    real discharge_resistance = 50.0;      // ohm
    real first_on_delay       = 40.0e-9;   // s, from the control edge
    real first_on_tau         = 5.0e-9;    // s
    real first_off_delay      = 40.0e-9;
    real first_off_tau        = 5.0e-9;
    real second_on_delay      = 40.0e-9;
    real second_on_tau        = 5.0e-9;
    real second_off_delay     = 40.0e-9;
    real second_off_tau       = 5.0e-9;
    real overhead_idle        = 2.0;       // supply current with the DAC off, A per A of iref
    real overhead_dac         = 3.9375;    // added by the 63 units while on, A per A of iref
    real gain_cathodic        = 1.0;       // scale of each diagonal's current
    real gain_anodic          = 1.0;

    localparam integer PARAMETERS = 31;

    // ------------------------------------------------------------------------
    // Results read by benches
    // ------------------------------------------------------------------------

    real i_load;       // A, ELA to ELB through the load, cathodic negative
    real q_load;       // C, integral of i_load since time zero
    real v_cap;        // V across CLOAD, ELA side positive
    real i_overhead;   // A, supply current beyond the load current

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    // Each of the two states moves first order towards its target. A target
    // takes effect after the delay of the edge that set it, kept in a queue.
    localparam integer QUEUE = 8;
    localparam real    SETTLED = 25.0;     // time constants after which a state is final
    localparam real    STEP = 10.0e-6;     // refresh while current flows, s
    localparam real    FINE = 1.0e-6;      // least step of the compliance watch, s
    localparam real    EARLY = 1.0e-12;    // a wake this close to its time is due, s
    localparam real    NEVER = 1.0e30;

    real    share, share_target, share_tau, share_since;     // load's share of the sink current
    real    enable, enable_target, enable_tau, enable_since; // DAC on-fraction
    real    share_at [0:QUEUE-1], share_value [0:QUEUE-1], share_time [0:QUEUE-1];
    real    enable_at [0:QUEUE-1], enable_value [0:QUEUE-1], enable_time [0:QUEUE-1];
    integer share_count, enable_count;

    real    t_last;        // s, time of the state
    real    wake;          // s, next time the state must be brought up to date
    real    share_last;    // share asked by the controls at the last event
    integer phases;        // phase onsets since the discharge switch was last on
    integer updates;

    // Controls as sampled at the last event; they hold until the next one
    logic   safe;          // VDDL detector
    logic   is_cathodic, is_anodic, is_dummy, is_dis, is_dac_en;
    real    code_gain;
    real    gain;          // A of sink current per unit of enable
    real    snk;           // V, SNK at that current

    // ------------------------------------------------------------------------
    // Steady terms
    // ------------------------------------------------------------------------

    // VDDL detector with hysteresis
    task automatic detect();
        if (vddl < SAFE_TRIP)                         safe = 1'b1;
        else if (vddl > SAFE_TRIP + SAFE_HYSTERESIS) safe = 1'b0;
        safe_l = safe;
    endtask

    task automatic sample();
        logic a_closed, b_closed;
        // DAC: code bits weigh the unit current taken from IREF
        code_gain = dac_zero + (d0 === 1'b1) * dac_weight0 + (d1 === 1'b1) * dac_weight1
                  + (d2 === 1'b1) * dac_weight2 + (d3 === 1'b1) * dac_weight3
                  + (d4 === 1'b1) * dac_weight4 + (d5 === 1'b1) * dac_weight5;
        a_closed = (bot_a === 1'b1) && (top_b === 1'b1);
        b_closed = (bot_b === 1'b1) && (top_a === 1'b1);
        is_cathodic = a_closed && !b_closed;
        is_anodic = b_closed && !a_closed;
        is_dummy = (dummy === 1'b1);
        is_dis = (dis === 1'b1);
        is_dac_en = (dac_en === 1'b1);
        // SAFE holds every level shifter low and closes the discharge switch
        if (safe) begin
            is_cathodic = 1'b0;
            is_anodic = 1'b0;
            is_dummy = 1'b0;
            is_dac_en = 1'b0;
            is_dis = 1'b1;
        end
    endtask

    // Sink current per unit of DAC enable, at the SNK voltage of its path
    task automatic sink_gain();
        real nominal, headroom, path, current, factor;
        nominal = sink_ratio * iref * code_gain;   // 1:10 mirror of the DAC
        headroom = vddh - vss;
        path = 0.0;
        if (is_cathodic) begin
            path = top_resistance + RLOAD + bottom_resistance;
            headroom = headroom + v_cap;
        end else if (is_anodic) begin
            path = top_resistance + RLOAD + bottom_resistance;
            headroom = headroom - v_cap;
        end else if (is_dummy) begin
            path = dummy_resistance;
        end
        current = nominal * enable;
        snk = headroom - current * path;
        factor = 1.0;
        // compliance: below it the current falls in proportion to SNK
        if (path > 0.0 && snk < sink_compliance)
            factor = (headroom > 0.0) ? headroom / (sink_compliance + current * path) : 0.0;
        snk = headroom - factor * current * path;
        // output conductance about the SNK voltage of the ratio
        gain = nominal * factor * (1.0 + sink_slope * (snk - sink_vref));
    endtask

    // Load's share of the sink current asked by the switches
    function automatic real share_asked();
        real electrode, diagonal, load;
        if (!(is_cathodic || is_anodic)) return 0.0;
        electrode = is_dis ? RLOAD * discharge_resistance / (RLOAD + discharge_resistance) : RLOAD;
        // dummy leg in parallel with the diagonal
        diagonal = is_dummy ? dummy_resistance
                   / (dummy_resistance + top_resistance + bottom_resistance + electrode) : 1.0;
        // discharge switch in parallel with the load
        load = is_dis ? discharge_resistance / (discharge_resistance + RLOAD) : 1.0;
        return (is_cathodic ? -gain_cathodic : gain_anodic) * diagonal * load;
    endfunction

    // ------------------------------------------------------------------------
    // Integration between events
    // ------------------------------------------------------------------------

    // The load current is gain * share(u) * enable(u), each state a constant
    // plus one exponential, so its charge and the capacitor's response are
    // exact. The gain is held over the step, so headroom and output
    // conductance are taken at each event and refresh.
    task automatic advance(input real t);
        real h, rate_share, rate_enable, rate_both, rate_discharge;
        real share_move, enable_move, decay_share, decay_enable, decay_discharge;
        real c0, c1, c2, c3, spread1, spread2, spread3, v_start;
        h = t - t_last;
        if (h <= 0.0) return;
        t_last = t;
        sink_gain();

        // share and enable over the step
        share_move = share - share_target;
        enable_move = enable - enable_target;
        rate_share = (share_move != 0.0) ? 1.0 / share_tau : 0.0;
        rate_enable = (enable_move != 0.0) ? 1.0 / enable_tau : 0.0;
        rate_both = rate_share + rate_enable;
        decay_share = (share_move != 0.0) ? $exp(-rate_share * h) : 1.0;
        decay_enable = (enable_move != 0.0) ? $exp(-rate_enable * h) : 1.0;
        share = share_target + share_move * decay_share;
        enable = enable_target + enable_move * decay_enable;

        // terms of the drive, constant and with rates 1, 2 and 1 + 2
        c0 = gain * share_target * enable_target;
        c1 = gain * share_move * enable_target;
        c2 = gain * share_target * enable_move;
        c3 = gain * share_move * enable_move;
        spread1 = (share_move != 0.0) ? (1.0 - decay_share) / rate_share : 0.0;
        spread2 = (enable_move != 0.0) ? (1.0 - decay_enable) / rate_enable : 0.0;
        spread3 = (share_move != 0.0 && enable_move != 0.0)
                  ? (1.0 - decay_share * decay_enable) / rate_both : 0.0;

        if (CLOAD > 0.0 && is_dis) begin
            // discharge switch: the capacitor decays through it and the load
            rate_discharge = 1.0 / ((RLOAD + discharge_resistance) * CLOAD);
            decay_discharge = $exp(-rate_discharge * h);
            v_start = v_cap;
            v_cap = v_start * decay_discharge
                  + c0 * filtered(h, 0.0, 1.0, rate_discharge, decay_discharge)
                  + c1 * filtered(h, rate_share, decay_share, rate_discharge, decay_discharge)
                  + c2 * filtered(h, rate_enable, decay_enable, rate_discharge, decay_discharge)
                  + c3 * filtered(h, rate_both, decay_share * decay_enable, rate_discharge, decay_discharge);
            q_load = q_load + CLOAD * (v_cap - v_start);
        end else begin
            // no discharge: the charge is the integral of the drive
            v_start = c0 * h + c1 * spread1 + c2 * spread2 + c3 * spread3;
            q_load = q_load + v_start;
            if (CLOAD > 0.0) v_cap = v_cap + v_start / CLOAD;
        end
    endtask

    // Response over a step h of dv/du = exp(-rate * u) / C - rate_discharge * v, from v = 0
    function automatic real filtered(input real h, input real rate, input real decay,
                                     input real rate_discharge, input real decay_discharge);
        real difference;
        difference = rate_discharge - rate;
        if (difference * h < 1.0e-9 && difference * h > -1.0e-9)
            return h * decay_discharge / CLOAD;
        return (decay - decay_discharge) / (difference * CLOAD);
    endfunction

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    task automatic outputs();
        real sink, through, supplied, middle, across;
        sink_gain();
        sink = gain * enable;
        // diagonal share, and the capacitor's own current through the switch
        i_load = share * sink;
        if (CLOAD > 0.0 && is_dis) i_load = i_load - v_cap / (RLOAD + discharge_resistance);
        // bias and units, and the sink current that misses the load
        through = (is_cathodic || is_anodic || is_dummy) ? sink : 0.0;
        supplied = (share * sink < 0.0) ? -share * sink : share * sink;
        i_overhead = iref * (overhead_idle + overhead_dac * enable) + through - supplied;
        // electrodes: a closed top holds its side near VDDH
        across = i_load * RLOAD + v_cap;
        middle = 0.5 * (ela + elb);
        if (top_a === 1'b1) begin
            ela = vddh - supplied * top_resistance;
            elb = ela - across;
        end else if (top_b === 1'b1) begin
            elb = vddh - supplied * top_resistance;
            ela = elb + across;
        end else begin
            ela = middle + 0.5 * across;
            elb = middle - 0.5 * across;
        end
    endtask

    // ------------------------------------------------------------------------
    // Queues of targets
    // ------------------------------------------------------------------------

    // A later edge with a shorter delay drops the targets it overtakes
    task automatic push_share(input real at, input real value, input real tau);
        while (share_count > 0 && share_at[share_count-1] >= at) share_count--;
        if (share_count == QUEUE) $fatal(1, "stim_core_rn: more than %0d share targets pending", QUEUE);
        share_at[share_count] = at;
        share_value[share_count] = value;
        share_time[share_count] = tau;
        share_count++;
    endtask

    task automatic push_enable(input real at, input real value, input real tau);
        while (enable_count > 0 && enable_at[enable_count-1] >= at) enable_count--;
        if (enable_count == QUEUE) $fatal(1, "stim_core_rn: more than %0d enable targets pending", QUEUE);
        enable_at[enable_count] = at;
        enable_value[enable_count] = value;
        enable_time[enable_count] = tau;
        enable_count++;
    endtask

    // A state that reaches a target with no time constant jumps to it
    task automatic apply_due(input real t);
        integer k;
        real at;
        forever begin
            if (share_count > 0 && share_at[0] <= t + EARLY
                && (enable_count == 0 || share_at[0] <= enable_at[0])) begin
                at = (share_at[0] < t) ? share_at[0] : t;
                advance(at);
                share_target = share_value[0];
                share_tau = share_time[0];
                share_since = at;
                if (share_tau <= 0.0) share = share_target;
                for (k = 1; k < share_count; k++) begin
                    share_at[k-1] = share_at[k];
                    share_value[k-1] = share_value[k];
                    share_time[k-1] = share_time[k];
                end
                share_count--;
            end else if (enable_count > 0 && enable_at[0] <= t + EARLY) begin
                at = (enable_at[0] < t) ? enable_at[0] : t;
                advance(at);
                enable_target = enable_value[0];
                enable_tau = enable_time[0];
                enable_since = at;
                if (enable_tau <= 0.0) enable = enable_target;
                for (k = 1; k < enable_count; k++) begin
                    enable_at[k-1] = enable_at[k];
                    enable_value[k-1] = enable_value[k];
                    enable_time[k-1] = enable_time[k];
                end
                enable_count--;
            end else begin
                break;
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Handovers
    // ------------------------------------------------------------------------

    // Each edge of the load path takes the delay and time constant of its
    // handover. The first onset after the discharge switch was on is the
    // first phase, and every later one the second.
    task automatic controls(input real t);
        real asked;
        asked = share_asked();
        if (asked != share_last) begin
            if (asked * asked > share_last * share_last || asked * share_last < 0.0) begin
                if (phases == 0) push_share(t + first_on_delay, asked, first_on_tau);
                else             push_share(t + second_on_delay, asked, second_on_tau);
                if (share_last == 0.0) phases++;
            end else begin
                if (phases <= 1) push_share(t + first_off_delay, asked, first_off_tau);
                else             push_share(t + second_off_delay, asked, second_off_tau);
            end
            share_last = asked;
        end
        if (is_dis) phases = 0;

        // DAC enable: the unit gate line settles slowly on, fast off
        if (is_dac_en != (enable_count > 0 ? enable_value[enable_count-1] > 0.5 : enable_target > 0.5)) begin
            if (is_dac_en) push_enable(t + dac_on_delay, 1.0, dac_on_tau);
            else           push_enable(t + dac_off_delay, 0.0, dac_off_tau);
        end
    endtask

    // ------------------------------------------------------------------------
    // Next wake
    // ------------------------------------------------------------------------

    // Refreshes follow each edge at growing steps until it has settled, and
    // come every STEP while current flows, so a bench that reads the results
    // finds them at most that old. A settled state drops its time constant.
    // With a capacitor in a phase, SNK falls as it charges, and the headroom
    // is taken again before half the margin to compliance is gone.
    function automatic real next_wake(input real t);
        real next, age, step;
        next = NEVER;
        if (share_count > 0) next = share_at[0];
        if (enable_count > 0 && enable_at[0] < next) next = enable_at[0];
        if (share != share_target) begin
            age = t - share_since;
            if (age > SETTLED * share_tau) share = share_target;
            else begin
                step = (0.5 * age > 0.25 * share_tau) ? 0.5 * age : 0.25 * share_tau;
                if (t + step < next) next = t + step;
            end
        end
        if (enable != enable_target) begin
            age = t - enable_since;
            if (age > SETTLED * enable_tau) enable = enable_target;
            else begin
                step = (0.5 * age > 0.25 * enable_tau) ? 0.5 * age : 0.25 * enable_tau;
                if (t + step < next) next = t + step;
            end
        end
        if ((is_cathodic || is_anodic || is_dummy) && enable > 0.0 && t + STEP < next)
            next = t + STEP;
        if (CLOAD > 0.0 && (is_cathodic || is_anodic) && i_load != 0.0) begin
            step = 0.5 * (snk - sink_compliance) * CLOAD / ((i_load < 0.0) ? -i_load : i_load);
            if (step < FINE) step = FINE;
            if (t + step < next) next = t + step;
        end
        if (CLOAD > 0.0 && is_dis && (v_cap > 1.0e-9 || v_cap < -1.0e-9)) begin
            step = 0.05 * (RLOAD + discharge_resistance) * CLOAD;
            if (step < STEP) step = STEP;
            if (t + step < next) next = t + step;
        end
        // a wake never falls in the same time step
        return (next > t + 2.0 * EARLY) ? next : t + 2.0 * EARLY;
    endfunction

    // The state runs up to now under the controls of the last event, and
    // then takes the controls as they are now.
    task automatic update();
        real t;
        updates++;
        t = $realtime * 1.0e-9;
        apply_due(t);
        advance(t);
        detect();
        sample();
        controls(t);
        apply_due(t);
        outputs();
        wake = next_wake(t);
    endtask

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    task automatic read_parameters(input string file);
        integer fd, count, line_number;
        string line, name, rest;
        real value;
        bit [PARAMETERS-1:0] seen;
        integer index;
        seen = '0;
        line_number = 0;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "stim_core_rn: cannot open %s", file);
        while ($fgets(line, fd) > 0) begin
            line_number++;
            name = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
            if (count != 2) $fatal(1, "stim_core_rn: %s:%0d: expected a name and a value", file, line_number);
            // Icarus compares strings in a case statement by their width, so
            // the names are matched one by one
            if      (name == "dac_zero")               begin index = 0;  dac_zero = value; end
            else if (name == "dac_weight0")            begin index = 1;  dac_weight0 = value; end
            else if (name == "dac_weight1")            begin index = 2;  dac_weight1 = value; end
            else if (name == "dac_weight2")            begin index = 3;  dac_weight2 = value; end
            else if (name == "dac_weight3")            begin index = 4;  dac_weight3 = value; end
            else if (name == "dac_weight4")            begin index = 5;  dac_weight4 = value; end
            else if (name == "dac_weight5")            begin index = 6;  dac_weight5 = value; end
            else if (name == "dac_on_delay")           begin index = 7;  dac_on_delay = value; end
            else if (name == "dac_on_tau")             begin index = 8;  dac_on_tau = value; end
            else if (name == "dac_off_delay")          begin index = 9;  dac_off_delay = value; end
            else if (name == "dac_off_tau")            begin index = 10; dac_off_tau = value; end
            else if (name == "sink_ratio")             begin index = 11; sink_ratio = value; end
            else if (name == "sink_slope")             begin index = 12; sink_slope = value; end
            else if (name == "sink_vref")              begin index = 13; sink_vref = value; end
            else if (name == "sink_compliance")        begin index = 14; sink_compliance = value; end
            else if (name == "top_resistance")         begin index = 15; top_resistance = value; end
            else if (name == "bottom_resistance")      begin index = 16; bottom_resistance = value; end
            else if (name == "dummy_resistance")       begin index = 17; dummy_resistance = value; end
            else if (name == "discharge_resistance")   begin index = 18; discharge_resistance = value; end
            else if (name == "first_on_delay")         begin index = 19; first_on_delay = value; end
            else if (name == "first_on_tau")           begin index = 20; first_on_tau = value; end
            else if (name == "first_off_delay")        begin index = 21; first_off_delay = value; end
            else if (name == "first_off_tau")          begin index = 22; first_off_tau = value; end
            else if (name == "second_on_delay")        begin index = 23; second_on_delay = value; end
            else if (name == "second_on_tau")          begin index = 24; second_on_tau = value; end
            else if (name == "second_off_delay")       begin index = 25; second_off_delay = value; end
            else if (name == "second_off_tau")         begin index = 26; second_off_tau = value; end
            else if (name == "overhead_idle")          begin index = 27; overhead_idle = value; end
            else if (name == "overhead_dac")           begin index = 28; overhead_dac = value; end
            else if (name == "gain_cathodic")          begin index = 29; gain_cathodic = value; end
            else if (name == "gain_anodic")            begin index = 30; gain_anodic = value; end
            else $fatal(1, "stim_core_rn: %s:%0d: unknown parameter %s", file, line_number, name);
            if (seen[index]) $fatal(1, "stim_core_rn: %s:%0d: %s given twice", file, line_number, name);
            seen[index] = 1'b1;
        end
        $fclose(fd);
        if (seen != '1) $fatal(1, "stim_core_rn: %s sets %0d of the %0d parameters", file, $countones(seen), PARAMETERS);
    endtask

    task automatic check_parameters();
        if (dac_on_delay < 0.0 || dac_off_delay < 0.0 || first_on_delay < 0.0 || first_off_delay < 0.0
            || second_on_delay < 0.0 || second_off_delay < 0.0)
            $fatal(1, "stim_core_rn: a delay is negative");
        if (dac_on_tau < 0.0 || dac_off_tau < 0.0 || first_on_tau < 0.0 || first_off_tau < 0.0
            || second_on_tau < 0.0 || second_off_tau < 0.0)
            $fatal(1, "stim_core_rn: a time constant is negative");
        if (!(top_resistance > 0.0 && bottom_resistance > 0.0 && dummy_resistance > 0.0
              && discharge_resistance > 0.0 && sink_compliance > 0.0))
            $fatal(1, "stim_core_rn: a resistance or the compliance is not positive");
        if (RLOAD <= 0.0 || CLOAD < 0.0) $fatal(1, "stim_core_rn: RLOAD must be positive and CLOAD not negative");
        if (SAFE_TRIP <= 0.0 || SAFE_HYSTERESIS < 0.0)
            $fatal(1, "stim_core_rn: SAFE_TRIP must be positive and SAFE_HYSTERESIS not negative");
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    event never;

    initial begin
        string file;
        if ($value$plusargs("params=%s", file)) read_parameters(file);
        check_parameters();
        share = 0.0;  share_target = 0.0;  share_tau = 0.0;  share_since = 0.0;  share_count = 0;
        enable = 0.0; enable_target = 0.0; enable_tau = 0.0; enable_since = 0.0; enable_count = 0;
        share_last = 0.0;
        phases = 0;
        updates = 0;
        // VDDL comes up from below the trip point, so SAFE starts high under
        // the release point
        safe = (vddl < SAFE_TRIP + SAFE_HYSTERESIS);
        safe_l = safe;
        sample();
        v_cap = 0.0;
        q_load = 0.0;
        t_last = 0.0;
        ela = 0.0;
        elb = 0.0;
        #0;
        update();
        forever begin
            fork : waiting
                @(d0 or d1 or d2 or d3 or d4 or d5 or dac_en or top_a or top_b or bot_a or bot_b
                  or dummy or dis or vddh or vddl or vss or iref);
                if (wake < NEVER) #(wake * 1.0e9 - $realtime);
                else @(never);
            join_any
            disable waiting;
            // controls that change together arrive one by one in this time step
            #0;
            update();
        end
    end

endmodule
