`timescale 1ps / 1fs

module fumsine_model #(
    parameter string PARAMS = "model_params.txt",
    parameter int SETTLE_STEPS = 6,
    parameter int STEPS_PER_BIT = 3
) (
    input  real        vdda,
    input  real        vccd,
    input  real        vss,
    input  logic       clk,
    input  logic       en,
    input  logic       mode,
    input  real        iref,
    input  real        vref,
    output real        outp,
    output real        outn,
    output logic       done,
    output logic       sat,
    output logic [5:0] trim
);

    localparam int TAPS = 8;
    localparam int CODES = 64;
    localparam int IX_POINTS = 5;
    localparam int MAX_POINTS = 201;

    // integration step
    localparam real STEP = 25.0;

    // edge indices of the drive tables
    localparam int P_RISE = 0;
    localparam int P_FALL = 1;
    localparam int N_RISE = 2;
    localparam int N_FALL = 3;

    // block bench values
    real edge_delay [TAPS][4];
    real edge_slew [TAPS][4];
    real gate_high;
    real trim_current [CODES][2];
    real trim_iref;
    real array_ix [IX_POINTS];
    real tap_current [TAPS][IX_POINTS];
    real tap_v0;
    real tap_slope [TAPS];
    int  steer_points;
    real steer_dv [MAX_POINTS];
    real steer [TAPS][MAX_POINTS];
    real steer_area [TAPS][MAX_POINTS];
    real tail_cap [TAPS][2];
    real charge [TAPS][4];
    real charge_slope [TAPS][4];
    int  load_points;
    real load_v [MAX_POINTS];
    real load_current [2][MAX_POINTS];
    real out_cap [2];
    real comp_offset;

    // load current scale, set by a bench after time 0 to move the loads
    // over their range
    real load_scale [2];

    // output levels and their slopes over the last step, outp then outn
    real level [2];
    real slope [2] = '{0.0, 0.0};

    // calibration logic
    logic cmp = 1'b0;
    logic half, bias_on, run, fifth, sample, strobe;

    fumsine_cal #(
        .SETTLE_STEPS(SETTLE_STEPS),
        .STEPS_PER_BIT(STEPS_PER_BIT)
    ) cal (
        .clk(clk),
        .en(en),
        .cmp(cmp),
        .mode(mode),
        .trim(trim),
        .half(half),
        .bias_on(bias_on),
        .run(run),
        .fifth(fifth),
        .sample(sample),
        .strobe(strobe),
        .done(done),
        .sat(sat)
    );

    // parameter file
    real values [string];

    function automatic string key(input string name, input int i, input int j);
        return $sformatf("%s %0d %0d", name, i, j);
    endfunction

    function automatic real value(input string name, input int i, input int j);
        string entry = key(name, i, j);
        if (!values.exists(entry)) $fatal(1, "fumsine_model: no parameter %s", entry);
        return values[entry];
    endfunction

    function automatic int count(input string name);
        int points = 0;
        while (values.exists(key(name, points, 0))) points++;
        return points;
    endfunction

    task automatic read_params();
        int file;
        int line_number = 0;
        string path = PARAMS;
        string line;
        string name;
        int i, j;
        real number;

        void'($value$plusargs("model_params=%s", path));
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "fumsine_model: cannot open %s", path);
        while ($fgets(line, file) != 0) begin
            line_number++;
            if (line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "%s %d %d %f", name, i, j, number) != 4)
                $fatal(1, "fumsine_model: %s line %0d unreadable: %s", path, line_number, line);
            if (values.exists(key(name, i, j)))
                $fatal(1, "fumsine_model: %s gives %s twice", path, key(name, i, j));
            values[key(name, i, j)] = number;
        end
        $fclose(file);

        for (int tap = 0; tap < TAPS; tap++) begin
            for (int edge_index = 0; edge_index < 4; edge_index++) begin
                edge_delay[tap][edge_index] = value("edge_delay", tap, edge_index) * 1e12;
                edge_slew[tap][edge_index] = value("edge_slew", tap, edge_index) * 1e12;
                charge[tap][edge_index] = value("charge", tap, edge_index);
                charge_slope[tap][edge_index] = value("charge_slope", tap, edge_index);
            end
            for (int point = 0; point < IX_POINTS; point++)
                tap_current[tap][point] = value("tap_current", tap, point);
            tap_slope[tap] = value("tap_slope", tap, 0);
            tail_cap[tap][0] = value("tail_cap", tap, 0);
            tail_cap[tap][1] = value("tail_cap", tap, 1);
        end
        gate_high = value("gate_high", 0, 0);

        for (int code = 0; code < CODES; code++) begin
            trim_current[code][0] = value("trim_current", code, 0);
            trim_current[code][1] = value("trim_current", code, 1);
        end
        trim_iref = value("trim_iref", 0, 0);

        for (int point = 0; point < IX_POINTS; point++) array_ix[point] = value("array_ix", point, 0);
        tap_v0 = value("tap_v0", 0, 0);

        steer_points = count("steer_dv");
        if (steer_points < 2 || steer_points > MAX_POINTS) $fatal(1, "fumsine_model: %0d steering points", steer_points);
        for (int point = 0; point < steer_points; point++) begin
            steer_dv[point] = value("steer_dv", point, 0);
            for (int tap = 0; tap < TAPS; tap++) steer[tap][point] = value("steer", tap, point);
        end
        for (int tap = 0; tap < TAPS; tap++) begin
            steer_area[tap][0] = 0.0;
            for (int point = 1; point < steer_points; point++)
                steer_area[tap][point] = steer_area[tap][point - 1] + 0.5 * (steer[tap][point - 1] + steer[tap][point])
                                         * (steer_dv[point] - steer_dv[point - 1]);
        end

        load_points = count("load_v");
        if (load_points < 2 || load_points > MAX_POINTS) $fatal(1, "fumsine_model: %0d load points", load_points);
        for (int point = 0; point < load_points; point++) begin
            load_v[point] = value("load_v", point, 0);
            load_current[0][point] = value("load_current", 0, point);
            load_current[1][point] = value("load_current", 1, point);
        end
        for (int side = 0; side < 2; side++) begin
            out_cap[side] = value("out_cap", side, 0);
            load_scale[side] = 1.0;
        end
        comp_offset = value("comp_offset", 0, 0);
    endtask

    // table lookups, linear between points
    // The load goes on along its end segments, because two large taps that
    // switch at once lift outp above vdda as the fifth mode starts, and a
    // load held there has no conductance.
    function automatic real load_at(input int side, input real level);
        int upper = 1;
        real share;
        while (upper < load_points - 1 && load_v[upper] < level) upper++;
        share = (level - load_v[upper - 1]) / (load_v[upper] - load_v[upper - 1]);
        return load_scale[side] * (load_current[side][upper - 1]
                                   + share * (load_current[side][upper] - load_current[side][upper - 1]));
    endfunction

    // the steering table is held past its ends
    function automatic real steer_at(input int tap, input real difference);
        int upper = 1;
        real share;
        if (difference <= steer_dv[0]) return steer[tap][0];
        if (difference >= steer_dv[steer_points - 1]) return steer[tap][steer_points - 1];
        while (steer_dv[upper] < difference) upper++;
        share = (difference - steer_dv[upper - 1]) / (steer_dv[upper] - steer_dv[upper - 1]);
        return steer[tap][upper - 1] + share * (steer[tap][upper] - steer[tap][upper - 1]);
    endfunction

    // integral of the steering table from its first point
    function automatic real steer_integral(input int tap, input real difference);
        int upper = 1;
        real width;
        real gradient;
        int last = steer_points - 1;
        if (difference <= steer_dv[0]) return steer[tap][0] * (difference - steer_dv[0]);
        if (difference >= steer_dv[last])
            return steer_area[tap][last] + steer[tap][last] * (difference - steer_dv[last]);
        while (steer_dv[upper] < difference) upper++;
        width = difference - steer_dv[upper - 1];
        gradient = (steer[tap][upper] - steer[tap][upper - 1]) / (steer_dv[upper] - steer_dv[upper - 1]);
        return steer_area[tap][upper - 1] + width * (steer[tap][upper - 1] + 0.5 * gradient * width);
    endfunction

    // tap current against ix follows a power law between the table's points
    function automatic real tap_at(input int tap, input real ix);
        int upper = 1;
        real ratio;
        if (ix <= 0.0) return 0.0;
        if (ix <= array_ix[0]) return tap_current[tap][0] * ix / array_ix[0];
        while (upper < IX_POINTS - 1 && array_ix[upper] < ix) upper++;
        ratio = $ln(ix / array_ix[upper - 1]) / $ln(array_ix[upper] / array_ix[upper - 1]);
        return tap_current[tap][upper - 1] * (tap_current[tap][upper] / tap_current[tap][upper - 1]) ** ratio;
    endfunction

    // trim legs and half-LSB leg, scaled with iref
    function automatic real ix_now();
        if (!bias_on) return 0.0;
        return trim_current[trim][half] * iref / trim_iref;
    endfunction

    // settled outn during the search, every tap steered to it
    function automatic real search_level(input int code);
        real ix = trim_current[code][0] * iref / trim_iref;
        real low = 0.0;
        real high = value("vdda", 0, 0);
        repeat (50) begin
            real middle = 0.5 * (low + high);
            real taps = 0.0;
            for (int tap = 0; tap < TAPS; tap++)
                taps += tap_at(tap, ix) * (1.0 + tap_slope[tap] * (middle - tap_v0))
                        * (1.0 - steer_at(tap, -gate_high));
            if (load_at(1, middle) > taps) low = middle;
            else high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // gate drives
    // Each gate is a linear ramp through its 50 % point, 1.25 slews long
    // from 0 to 100 %, so that 10 % to 90 % takes one slew.
    real gate_from [2][TAPS];
    real gate_to [2][TAPS];
    real gate_mid [2][TAPS];
    real gate_span [2][TAPS];
    real gate_charge [2][TAPS];
    localparam real RAMP_ENDS [2] = '{-0.5, 0.5};

    function automatic real gate_at(input int side, input int tap, input real at);
        real fraction = (at - gate_mid[side][tap]) / gate_span[side][tap] + 0.5;
        if (fraction <= 0.0) return gate_from[side][tap];
        if (fraction >= 1.0) return gate_to[side][tap];
        return gate_from[side][tap] + (gate_to[side][tap] - gate_from[side][tap]) * fraction;
    endfunction

    // mean share of a tap steered to outp from one time to another
    // The share is integrated exactly between the ramps' corners, where the
    // gate difference is linear in time. Sampling it on a fixed grid made
    // the harmonics follow the edges' phase to that grid.
    function automatic real steer_mean(input int tap, input real from, input real to);
        real corners [$];
        real mean = 0.0;
        corners.push_back(from);
        corners.push_back(to);
        for (int side = 0; side < 2; side++)
            foreach (RAMP_ENDS[end_index]) begin
                real at = gate_mid[side][tap] + RAMP_ENDS[end_index] * gate_span[side][tap];
                if (at > from && at < to) corners.push_back(at);
            end
        corners.sort();
        for (int index = 1; index < corners.size(); index++) begin
            real width = corners[index] - corners[index - 1];
            real start = gate_at(0, tap, corners[index - 1]) - gate_at(1, tap, corners[index - 1]);
            real stop = gate_at(0, tap, corners[index]) - gate_at(1, tap, corners[index]);
            if (width <= 0.0) continue;
            // a flat stretch takes the table's value, not a difference over zero
            if (stop - start > -1e-9 && stop - start < 1e-9)
                mean += width * steer_at(tap, 0.5 * (start + stop));
            else
                mean += width * (steer_integral(tap, stop) - steer_integral(tap, start)) / (stop - start);
        end
        return mean / (to - from);
    endfunction

    // feedthrough charge spread evenly over the ramp, as its mean current
    // from one time to another, from the ramp's exact overlap with the step
    function automatic real feedthrough_mean(input int side, input int tap, input real from, input real to);
        real first = gate_mid[side][tap] - 0.5 * gate_span[side][tap];
        real last = gate_mid[side][tap] + 0.5 * gate_span[side][tap];
        if (first < from) first = from;
        if (last > to) last = to;
        if (last <= first) return 0.0;
        return gate_charge[side][tap] * (last - first) / gate_span[side][tap] / ((to - from) * 1e-12);
    endfunction

    task automatic move_gate(input int side, input int tap, input logic high, input real clock_edge);
        int edge_index = side == 0 ? (high ? P_RISE : P_FALL) : (high ? N_RISE : N_FALL);
        gate_from[side][tap] = gate_at(side, tap, clock_edge);
        gate_to[side][tap] = high ? gate_high : 0.0;
        gate_mid[side][tap] = clock_edge + edge_delay[tap][edge_index];
        gate_span[side][tap] = 1.25 * edge_slew[tap][edge_index];
        // the tail current makes the charge follow the output's level
        gate_charge[side][tap] = charge[tap][edge_index]
                                 + charge_slope[tap][edge_index] * (level[side] - tap_v0);
    endtask

    // Johnson counter
    // The counter leaves reset at the first rising edge with run high, and
    // every gate edge is timed by the falling clock edge after it.
    int state = 0;
    logic counting = 1'b0;

    function automatic logic flop_high(input int phase, input int flop);
        return (phase <= 8) ? (flop < phase) : (flop >= phase - 8);
    endfunction

    // phase routing
    // In the fifth-harmonic mode each tap takes the flop whose phase k asks
    // for the tap's weight in sin(5 (k + 1/2) pi/8), and taps 3 and 4 take
    // Q_N for the two negative weights. Taps 3 and 4 move to outp at the
    // first falling edge after fifth rises, where the drive's open latches
    // pass them at once, so only the start of the tone differs.
    localparam int FIFTH_FLOP [TAPS] = '{1, 3, 0, 2, 5, 7, 4, 6};
    localparam logic [TAPS-1:0] FIFTH_INVERTED = 8'b0001_1000;

    function automatic logic tap_high(input int phase, input logic routed, input int tap);
        if (!routed) return flop_high(phase, tap);
        return flop_high(phase, FIFTH_FLOP[tap]) ^ FIFTH_INVERTED[tap];
    endfunction

    always @(posedge clk or negedge run)
        if (!run) counting <= 1'b0;
        else counting <= 1'b1;

    // fifth falls with run, in either order within the time step, so the
    // routing is taken from both
    logic [TAPS-1:0] steered = '0;

    always @(negedge clk or negedge run) begin
        int next;
        logic high;
        next = (!run) ? 0 : (counting ? (state + 1) % 16 : state);
        for (int tap = 0; tap < TAPS; tap++) begin
            high = tap_high(next, run && fifth, tap);
            if (high != steered[tap]) begin
                move_gate(0, tap, high, $realtime);
                move_gate(1, tap, !high, $realtime);
                steered[tap] = high;
            end
        end
        state = next;
    end

    // comparator: outn against vref, held when the sampling switches open
    real held_difference = 0.0;

    always @(negedge sample) held_difference = outn - vref;

    always @(posedge strobe) cmp = held_difference > comp_offset;

    // output nodes
    // Each side obeys C dv/dt = load current - tap currents + feedthrough.
    // The load is linearised at the start of every step, which is then
    // solved exactly for the step's mean current.
    //
    // An output also charges its coupling to every tap's tail node, and
    // that charge leaves through whichever switch of the tap is on, so the
    // couplings of the taps steered to the other side add to a side's
    // capacitance and those of its own taps carry the other side's slope
    // over. out_cap holds the couplings of the taps that the output bench
    // steers away (4 to 7 for outp, 0 to 3 for outn), which come off first.

    task automatic advance();
        real start = $realtime;
        real ix = ix_now();
        real tap_full [TAPS];
        real share [TAPS];
        real mean [2];
        real capacitance [2];
        real carried [2];

        mean[0] = 0.0;
        mean[1] = 0.0;
        for (int tap = 0; tap < TAPS; tap++) begin
            tap_full[tap] = tap_at(tap, ix);
            share[tap] = steer_mean(tap, start, start + STEP);
            mean[0] += tap_full[tap] * (1.0 + tap_slope[tap] * (level[0] - tap_v0)) * share[tap]
                       - feedthrough_mean(0, tap, start, start + STEP);
            mean[1] += tap_full[tap] * (1.0 + tap_slope[tap] * (level[1] - tap_v0)) * (1.0 - share[tap])
                       - feedthrough_mean(1, tap, start, start + STEP);
        end

        for (int side = 0; side < 2; side++) begin
            capacitance[side] = out_cap[side];
            carried[side] = 0.0;
            for (int tap = 0; tap < TAPS; tap++) begin
                real here = side == 0 ? share[tap] : 1.0 - share[tap];
                real steered_away = ((side == 0) == (tap >= 4)) ? 1.0 : 0.0;
                capacitance[side] += tail_cap[tap][side] * (1.0 - here - steered_away);
                carried[side] += here * tail_cap[tap][1 - side] * slope[1 - side];
            end
        end

        for (int side = 0; side < 2; side++) begin
            real previous = level[side];
            real current = load_at(side, level[side]) - mean[side] + carried[side];
            real conductance = (load_at(side, level[side] - 1e-3) - load_at(side, level[side] + 1e-3)) / 2e-3;
            real decay = $exp(-conductance * STEP * 1e-12 / capacitance[side]);
            level[side] += current / conductance * (1.0 - decay);
            slope[side] = (level[side] - previous) / (STEP * 1e-12);
        end
        outp = level[0];
        outn = level[1];
    endtask

    initial begin
        read_params();
        for (int side = 0; side < 2; side++)
            for (int tap = 0; tap < TAPS; tap++) begin
                gate_from[side][tap] = side == 0 ? 0.0 : gate_high;
                gate_to[side][tap] = gate_from[side][tap];
                gate_mid[side][tap] = -1e9;
                gate_span[side][tap] = 1.0;
                gate_charge[side][tap] = 0.0;
            end
        level[0] = value("vdda", 0, 0);
        level[1] = level[0];
        outp = level[0];
        outn = level[1];
        forever begin
            #(STEP);
            advance();
        end
    end

endmodule
