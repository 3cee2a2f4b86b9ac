`timescale 1ns / 1ps

module fumsine_cal_tb;

    parameter int SETTLE_STEPS = 6;
    parameter int STEPS_PER_BIT = 3;

    localparam int SYNC_CLOCKS = 2;
    localparam int STEP_CLOCKS = 16;
    localparam int CAL_CLOCKS = SYNC_CLOCKS + STEP_CLOCKS * (SETTLE_STEPS + 6 * STEPS_PER_BIT);
    localparam int FIRST_OPEN = STEP_CLOCKS * (SETTLE_STEPS + STEPS_PER_BIT) - 3;
    localparam int LATER_OPEN = STEP_CLOCKS * STEPS_PER_BIT - 3;

    localparam int NORMAL = 0;
    localparam int STUCK_HIGH = 1;
    localparam int STUCK_LOW = 2;

    logic clk = 1'b0;
    logic en = 1'b1;
    logic cmp = 1'b0;
    logic mode = 1'b0;
    logic [5:0] trim;
    logic half, bias_on, run, fifth, sample, strobe, done, sat;

    fumsine_cal #(
        .SETTLE_STEPS(SETTLE_STEPS),
        .STEPS_PER_BIT(STEPS_PER_BIT)
    ) dut (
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

    wire [13:0] outputs = {trim, half, bias_on, run, fifth, sample, strobe, done, sat};
    localparam logic [13:0] RESET_OUTPUTS = {6'b100000, 8'b0};

    int failures = 0;
    int reset_unknowns = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    // clock
    real half_period = 1.5625;
    logic clock_running = 1'b1;

    initial
        forever begin
            if (clock_running) begin
                #(half_period) clk = 1'b1;
                #(half_period) clk = 1'b0;
            end else begin
                #1 clk = 1'b0;
            end
        end

    int edge_count = 0;
    realtime last_rise = -1.0;
    realtime last_en_fall = -1.0;

    always @(posedge clk) begin
        edge_count++;
        last_rise = $realtime;
    end

    always @(negedge en) last_en_fall = $realtime;

    // load drop and comparator
    // the drop rises with the code, with an extra step at the major carry
    real threshold = 0.0;
    int cmp_mode = NORMAL;
    real held_drop = 0.0;

    function automatic real drop_mv(input logic [5:0] code);
        return 160.0 + 1.25 * code + (code[5] ? 0.4 : 0.0);
    endfunction

    function automatic int expected_code(input real level);
        int best = 0;
        for (int code = 0; code < 64; code++)
            if (drop_mv(6'(code)) < level) best = code;
        return best;
    endfunction

    always @(negedge sample) held_drop = drop_mv(trim);

    always @(posedge strobe) begin
        logic decision;
        case (cmp_mode)
            STUCK_HIGH: decision = 1'b1;
            STUCK_LOW: decision = 1'b0;
            default: decision = sample ? (drop_mv(trim) < threshold) : (held_drop < threshold);
        endcase
        #0.5 cmp = decision;
    end

    // unknown outputs once reset has been asserted
    logic reset_seen = 1'b0;

    always @(negedge clk or posedge clk)
        if (reset_seen && $isunknown(outputs)) begin
            reset_unknowns++;
            $display("FAIL %0.3f ns: unknown output %b", $realtime, outputs);
        end

    // outputs move only on a clock edge or a falling en
    always @(outputs)
        if (reset_seen && $realtime != last_rise && $realtime != last_en_fall)
            fail($sformatf("outputs changed between clock edges to %b", outputs));

    // sampling sequence, seen between edges
    logic previous_sample = 1'b0;
    logic previous_strobe = 1'b0;
    logic [5:0] previous_trim = 6'b100000;
    int low_run = 0;
    int stable_clocks = 0;
    int strobes = 0;
    logic [5:0] decisions = 6'b0;

    always @(negedge clk) begin
        if (!bias_on) begin
            strobes = 0;
            stable_clocks = 0;
            low_run = 0;
        end else begin
            if (trim != previous_trim) begin
                if (sample) fail("trim moved while sampling");
                stable_clocks = 0;
            end

            if (strobe && sample) fail("strobe while sampling");
            if (strobe && previous_strobe) fail("strobe longer than one clock");

            if (!sample && previous_sample) begin
                if (strobes == 0 && stable_clocks != FIRST_OPEN)
                    fail($sformatf("first sample opened %0d clocks after release, not %0d", stable_clocks, FIRST_OPEN));
                if (strobes > 0 && stable_clocks != LATER_OPEN)
                    fail($sformatf("sample opened %0d clocks after the trim step, not %0d", stable_clocks, LATER_OPEN));
            end

            if (strobe && !previous_strobe) begin
                if (low_run != 1) fail($sformatf("sample opened %0d clocks before the strobe, not 1", low_run));
                if (strobes > 5) begin
                    fail("more than six strobes");
                end else begin
                    if (!trim[5 - strobes]) fail($sformatf("bit %0d not set at its strobe", 5 - strobes));
                    if ((trim & ((6'b1 << (5 - strobes)) - 6'b1)) != 6'b0)
                        fail($sformatf("bits below %0d set at its strobe", 5 - strobes));
                    if ((trim >> (6 - strobes)) != (decisions >> (6 - strobes)))
                        fail($sformatf("upper bits %b differ from the decisions %b", trim, decisions));
                end
                strobes++;
            end

            if (sample && !previous_sample && strobes == 0 && low_run != 1)
                fail($sformatf("sample closed %0d clocks after release, not 1", low_run));
            if (sample && !previous_sample && strobes > 0 && low_run != 6)
                fail($sformatf("sample closed after %0d clocks open, not 6", low_run));
            if (done && (sample || strobe)) fail("sampling after done");

            low_run = sample ? 0 : low_run + 1;
            stable_clocks++;
        end

        previous_sample = sample;
        previous_strobe = strobe;
        previous_trim = trim;
    end

    // the monitor counts this strobe only at the next falling clock edge
    always @(posedge strobe) begin
        #1;
        if (strobes <= 5) decisions[5 - strobes] = cmp;
    end

    // en and done
    int en_edge = 0;
    int done_edge = 0;
    realtime done_time = 0.0;

    always @(posedge en) en_edge = edge_count;

    always @(posedge done) begin
        done_edge = edge_count;
        done_time = $realtime;
    end

    // held mode as the bench expects it: mode at the first clock edge after
    // en rises, cleared by a falling en
    logic mode_expected = 1'b0;
    logic mode_pending = 1'b0;

    always @(posedge en) mode_pending = 1'b1;

    always @(posedge clk)
        if (en && mode_pending) begin
            mode_expected = mode;
            mode_pending = 1'b0;
        end

    always @(negedge en) begin
        mode_expected = 1'b0;
        mode_pending = 1'b0;
    end

    // fifth is low through the search and follows run in the held mode
    always @(negedge clk)
        if (reset_seen) begin
            if (dut.mode_held !== mode_expected)
                fail($sformatf("held mode %b, not %b", dut.mode_held, mode_expected));
            if (fifth !== (run && mode_expected))
                fail($sformatf("fifth %b with run %b and the held mode %b", fifth, run, mode_expected));
        end

    task automatic check_reset(input string label);
        if (outputs !== RESET_OUTPUTS)
            fail($sformatf("%s: outputs %b, not the reset values %b", label, outputs, RESET_OUTPUTS));
    endtask

    task automatic disable_now(input string label);
        en = 1'b0;
        #0.05 check_reset(label);
    endtask

    // en rises away from a clock edge, and a calibration cut short by a
    // falling en returns with finished low
    task automatic calibrate(input real level, input int answers, input int code, input logic saturated,
                             input string label, output logic finished, output real en_to_done);
        realtime start;
        threshold = level;
        cmp_mode = answers;
        decisions = 6'b0;
        finished = 1'b0;
        en_to_done = -1.0;
        @(negedge clk);
        #(half_period / 2);
        en = 1'b1;
        start = $realtime;

        for (int clock = 0; clock < 2 * CAL_CLOCKS && !done && en; clock++) @(negedge clk);
        if (!en) return;
        if (!done) begin
            fail($sformatf("%s: no done", label));
            return;
        end
        finished = 1'b1;
        en_to_done = done_time - start;

        if (done_edge - en_edge != CAL_CLOCKS)
            fail($sformatf("%s: done %0d clocks after en, not %0d", label, done_edge - en_edge, CAL_CLOCKS));
        if (strobes != 6) fail($sformatf("%s: %0d strobes, not 6", label, strobes));
        if (trim != 6'(code)) fail($sformatf("%s: code %0d, not %0d", label, trim, code));
        if (answers == NORMAL && trim != decisions) fail($sformatf("%s: code %b, decisions %b", label, trim, decisions));
        if (sat !== saturated) fail($sformatf("%s: sat %b, not %b", label, sat, saturated));
        if ({half, bias_on, run, sample, strobe, done} !== 6'b110001)
            fail($sformatf("%s: half bias_on run sample strobe done %b", label,
                           {half, bias_on, run, sample, strobe, done}));

        // run follows done into the clk domain, three clocks later
        repeat (3) @(negedge clk);
        if (run !== 1'b1 || edge_count - done_edge != 3)
            fail($sformatf("%s: run %b, %0d clocks after done", label, run, edge_count - done_edge));
        if (fifth !== mode_expected) fail($sformatf("%s: fifth %b, not %b", label, fifth, mode_expected));

        begin
            logic [13:0] held = outputs;
            repeat (4 * STEP_CLOCKS) @(negedge clk);
            if (outputs !== held) fail($sformatf("%s: held outputs moved", label));
        end
    endtask

    task automatic run_to(input real level, input string label, output real en_to_done);
        int code = expected_code(level);
        logic finished;
        calibrate(level, NORMAL, code, code == 0 || code == 63, label, finished, en_to_done);
        if (!finished) fail($sformatf("%s: cut short", label));
    endtask

    task automatic cut_short(input real level, input string label);
        logic finished;
        real ignored;
        calibrate(level, NORMAL, expected_code(level), 1'b0, label, finished, ignored);
        if (finished) fail($sformatf("%s: not cut short", label));
    endtask

    task automatic stuck(input int answers, input int code, input string label);
        logic finished;
        real ignored;
        calibrate(200.0, answers, code, 1'b1, label, finished, ignored);
        if (!finished) fail($sformatf("%s: cut short", label));
    endtask

    real ignored;
    real time_320;
    real time_80;
    real time_16;
    real level;
    int pulse_edge;

    initial begin
        #0.1 en = 1'b0;
        #0.1 reset_seen = 1'b1;
        check_reset("power-up");
        repeat (5) @(negedge clk);
        check_reset("reset with clock");

        // every code and both rails
        for (int code = -1; code < 64; code++) begin
            if (code < 0) level = drop_mv(6'd0) - 2.0;
            else if (code == 63) level = drop_mv(6'd63) + 0.6;
            else level = 0.5 * (drop_mv(6'(code)) + drop_mv(6'(code + 1)));
            mode = code[0];
            run_to(level, $sformatf("sweep %0d, mode %b", code, mode), time_320);
            disable_now($sformatf("disable after sweep %0d", code));
            repeat (3) @(negedge clk);
        end
        mode = 1'b0;
        run_to(drop_mv(6'd20), "threshold on a code", ignored);
        disable_now("disable after threshold on a code");

        // mode moved while en is high: nothing follows until en falls
        mode = 1'b1;
        fork
            run_to(197.0, "mode moved in the search", ignored);
            begin
                repeat (5) @(negedge clk);
                mode = 1'b0;
                repeat (CAL_CLOCKS / 2) @(negedge clk);
                #(half_period / 3) mode = 1'b1;
                repeat (20) @(negedge clk);
                mode = 1'b0;
            end
        join
        if (fifth !== 1'b1) fail("mode moved in the search: fifth not held high");
        begin
            logic [13:0] held;
            held = outputs;
            mode = 1'b1;
            repeat (STEP_CLOCKS) @(negedge clk);
            mode = 1'b0;
            repeat (STEP_CLOCKS) @(negedge clk);
            if (outputs !== held) fail("mode moved while running: outputs moved");
        end
        disable_now("disable after mode moved");
        repeat (3) @(negedge clk);
        run_to(197.0, "mode taken at the next en", ignored);
        if (fifth !== 1'b0) fail("mode taken at the next en: fifth high");
        mode = 1'b1;
        repeat (STEP_CLOCKS) @(negedge clk);
        if (fifth !== 1'b0 || dut.mode_held !== 1'b0) fail("mode raised while running: fifth or the held mode rose");
        disable_now("disable after the next en");

        // mode moved between en and the first clock edge, and just after it
        fork
            run_to(222.0, "mode raised before the first clock", ignored);
            begin
                mode = 1'b0;
                @(posedge en);
                #(half_period / 4) mode = 1'b1;
            end
        join
        if (fifth !== 1'b1) fail("mode raised before the first clock: fifth low");
        disable_now("disable after mode raised before the first clock");
        fork
            run_to(222.0, "mode dropped after the first clock", ignored);
            begin
                @(posedge en);
                @(posedge clk);
                #(half_period / 4) mode = 1'b0;
            end
        join
        if (fifth !== 1'b1) fail("mode dropped after the first clock: fifth low");
        disable_now("disable after mode dropped after the first clock");

        // comparator stuck
        stuck(STUCK_HIGH, 63, "stuck high");
        disable_now("disable after stuck high");
        stuck(STUCK_LOW, 0, "stuck low");
        disable_now("disable after stuck low");

        // en low mid-search, then recalibrate to another code
        fork
            cut_short(190.0, "en low mid-search");
            begin
                repeat (CAL_CLOCKS / 2) @(negedge clk);
                #(half_period / 3);
                disable_now("en low mid-search");
            end
        join
        repeat (7) @(negedge clk);
        check_reset("held in reset");
        run_to(230.0, "after en low mid-search", ignored);
        disable_now("disable after mid-search");

        // 80 MHz
        half_period = 6.25;
        repeat (2) @(negedge clk);
        run_to(201.3, "80 MHz", time_80);
        disable_now("disable at 80 MHz");

        // 16 MHz, then a short en pulse between two edges
        half_period = 31.25;
        repeat (2) @(negedge clk);
        run_to(175.0, "16 MHz", time_16);
        disable_now("disable at 16 MHz");
        fork
            run_to(212.0, "short en pulse", ignored);
            begin
                repeat (CAL_CLOCKS * 2 / 3) @(posedge clk);
                #5 disable_now("short en pulse");
                pulse_edge = edge_count;
                #10 en = 1'b1;
                if (edge_count != pulse_edge) fail("short en pulse crossed a clock edge");
            end
        join
        disable_now("disable after short en pulse");

        // short pulses before release and after it
        repeat (3) @(negedge clk);
        @(posedge clk);
        #3 en = 1'b1;
        @(posedge clk);
        #3 disable_now("short pulse during release");
        @(posedge clk);
        #3 en = 1'b1;
        repeat (3) @(posedge clk);
        #3 disable_now("en low after release");
        run_to(215.0, "after pulses", ignored);

        // stopped clock with the code held
        half_period = 1.5625;
        repeat (2) @(negedge clk);
        clock_running = 1'b0;
        #20 disable_now("stopped clock, done");
        #1000 check_reset("stopped clock, 1 us later");
        en = 1'b1;
        #1000 check_reset("stopped clock, en high");
        en = 1'b0;
        #5 clock_running = 1'b1;
        repeat (2) @(negedge clk);
        check_reset("clock back");
        run_to(205.0, "after stopped clock", ignored);
        disable_now("disable after stopped clock");

        // stopped clock mid-search
        fork
            cut_short(205.0, "stopped mid-search");
            begin
                repeat (CAL_CLOCKS * 2 / 5) @(negedge clk);
                clock_running = 1'b0;
                #50;
                if (!bias_on || done) fail("state lost while the clock stopped");
                disable_now("stopped clock, mid-search");
                #500 check_reset("stopped clock, mid-search, later");
                clock_running = 1'b1;
            end
        join
        run_to(185.0, "after stopped mid-search", ignored);

        $display("en_to_done_ns_320 = %0.2f", time_320);
        $display("en_to_done_ns_80 = %0.2f", time_80);
        $display("en_to_done_ns_16 = %0.2f", time_16);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        if (failures != 0 || reset_unknowns != 0) $fatal(1, "fumsine_cal_tb: failed");
        $finish;
    end

endmodule
