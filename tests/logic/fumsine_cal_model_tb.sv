`timescale 1ps / 1fs

module fumsine_cal_model_tb;

    localparam real CLOCK = 3125.0;
    localparam int CAL_CLOCKS = 2 + 16 * (6 + 6 * 3);

    real vdda, vccd, vss, iref, vref;
    logic clk = 1'b0;
    logic en = 1'b0;
    logic mode = 1'b0;
    real outp, outn;
    logic done, sat;
    logic [5:0] trim;

    fumsine_model model (
        .vdda(vdda),
        .vccd(vccd),
        .vss(vss),
        .clk(clk),
        .en(en),
        .mode(mode),
        .iref(iref),
        .vref(vref),
        .outp(outp),
        .outn(outn),
        .done(done),
        .sat(sat),
        .trim(trim)
    );

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.3f ns: %s", $realtime * 1e-3, message);
    endtask

    // clock, stopped low on request
    logic running = 1'b1;

    always begin
        if (running) begin
            #(CLOCK / 2) clk = 1'b1;
            #(CLOCK / 2) clk = 1'b0;
        end else begin
            #(CLOCK / 2);
        end
    end

    // no unknown on a logic output once en has been low
    logic watching = 1'b0;

    always @(posedge clk)
        if (watching && $isunknown({trim, done, sat, model.fifth})) fail("unknown output");

    // held mode: mode at the first clock edge after en rises, cleared by a
    // falling en, and fifth low until run rises
    logic mode_expected = 1'b0;
    logic mode_pending = 1'b0;

    always @(posedge en) mode_pending = 1'b1;

    always @(negedge en) begin
        mode_expected = 1'b0;
        mode_pending = 1'b0;
    end

    always @(posedge clk)
        if (en && mode_pending) begin
            mode_expected = mode;
            mode_pending = 1'b0;
        end

    always @(negedge clk)
        if (watching && model.fifth !== (model.run && mode_expected))
            fail($sformatf("fifth %b with run %b and the held mode %b", model.fifth, model.run, mode_expected));

    // right code: the largest whose settled outn still reads above vref
    function automatic logic above(input int code);
        return model.search_level(code) - vref > model.comp_offset;
    endfunction

    function automatic int right_code();
        int best = 0;
        for (int code = 0; code < 64; code++)
            if (above(code)) best = code;
        return best;
    endfunction

    // a decision within 10 uV of the threshold may go either way
    function automatic logic close_call(input int code);
        real margin = model.search_level(code) - vref - model.comp_offset;
        return margin < 10e-6 && margin > -10e-6;
    endfunction

    task automatic release_en();
        @(negedge clk);
        #(CLOCK / 4);
        en = 1'b1;
    endtask

    task automatic drop_en(input string label);
        en = 1'b0;
        #1;
        if (trim !== 6'b100000 || done !== 1'b0 || sat !== 1'b0)
            fail($sformatf("%s: trim %b done %b sat %b after en fell", label, trim, done, sat));
    endtask

    task automatic finish_and_check(input string label);
        int expected = right_code();
        logic expected_sat = (expected == 63 && above(63)) || (expected == 0 && !above(0));
        int clocks = 0;

        while (!done && clocks < 2 * CAL_CLOCKS) begin
            @(posedge clk);
            clocks++;
        end
        if (!done) begin
            fail($sformatf("%s: no done", label));
            return;
        end
        if (trim != 6'(expected)
            && !(trim == 6'(expected + 1) && close_call(expected + 1))
            && !(trim == 6'(expected - 1) && close_call(expected)))
            fail($sformatf("%s: code %0d, not %0d", label, trim, expected));
        if (sat !== expected_sat) fail($sformatf("%s: sat %b, not %b", label, sat, expected_sat));

        // run follows done within three clocks, and fifth with it
        repeat (4) @(posedge clk);
        if (model.run !== 1'b1 || model.fifth !== mode_expected)
            fail($sformatf("%s: run %b fifth %b, held mode %b", label, model.run, model.fifth, mode_expected));
        $display("%s: code %0d sat %b fifth %b", label, trim, sat, model.fifth);
    endtask

    task automatic calibrate(input real current, input real load, input string label);
        int clocks = 0;
        iref = current;
        model.load_scale[0] = load;
        model.load_scale[1] = load;
        release_en();
        while (!done && clocks < 2 * CAL_CLOCKS) begin
            @(posedge clk);
            clocks++;
        end
        if (done && clocks > CAL_CLOCKS + 2)
            fail($sformatf("%s: done after %0d clocks, not %0d", label, clocks, CAL_CLOCKS));
        finish_and_check(label);
    endtask

    real loads [3] = '{0.85, 1.0, 1.2};
    real currents [3] = '{9.5e-6, 10e-6, 10.5e-6};

    initial begin
        #1;
        vdda = model.value("vdda", 0, 0);
        vccd = model.value("gate_high", 0, 0);
        vss = 0.0;
        vref = vdda - 0.2013;
        iref = 10e-6;
        watching = 1'b1;
        repeat (4) @(posedge clk);

        // loads and iref across their ranges, in both modes
        foreach (loads[i])
            foreach (currents[j]) begin
                mode = ((i + j) % 2) != 0;
                calibrate(currents[j], loads[i], $sformatf("load %.2f iref %.1f uA", loads[i], currents[j] * 1e6));
                drop_en("disable");
                repeat (3) @(posedge clk);
            end

        // both rails
        mode = 1'b1;
        calibrate(6e-6, 1.0, "iref 6 uA, top rail");
        if (trim != 6'd63 || !sat) fail("top rail: not 63 with sat");
        drop_en("disable after top rail");
        mode = 1'b0;
        calibrate(16e-6, 1.0, "iref 16 uA, bottom rail");
        if (trim != 6'd0 || !sat) fail("bottom rail: not 0 with sat");
        drop_en("disable after bottom rail");

        // en dropped during the search, then a new calibration
        iref = 10e-6;
        release_en();
        repeat (CAL_CLOCKS / 2) @(posedge clk);
        #(CLOCK / 3);
        drop_en("en dropped mid-search");
        repeat (40) @(posedge clk);
        if (outn < vdda - 1e-3) fail($sformatf("outn %.4f V with the bias off", outn));
        calibrate(10.5e-6, 1.1, "after en dropped");
        drop_en("disable after en dropped");

        // stopped clock mid-search
        iref = 9.5e-6;
        model.load_scale[0] = 0.9;
        model.load_scale[1] = 0.9;
        release_en();
        repeat (CAL_CLOCKS / 3) @(posedge clk);
        begin
            logic [7:0] held;
            #(CLOCK / 4);
            running = 1'b0;
            held = {trim, done, sat};
            #1000000;
            if ({trim, done, sat} !== held) fail("outputs moved while the clock stopped");
            running = 1'b1;
        end
        finish_and_check("stopped clock mid-search");
        drop_en("disable after stopped clock");

        // mode moved while en is high, through the search and while running,
        // and taken at the next en
        iref = 10e-6;
        model.load_scale[0] = 1.0;
        model.load_scale[1] = 1.0;
        mode = 1'b1;
        release_en();
        repeat (3) @(posedge clk);
        #(CLOCK / 4) mode = 1'b0;
        repeat (CAL_CLOCKS / 2) @(posedge clk);
        #(CLOCK / 3) mode = 1'b1;
        repeat (CAL_CLOCKS / 4) @(posedge clk);
        mode = 1'b0;
        finish_and_check("mode moved in the search");
        if (model.fifth !== 1'b1) fail("mode moved in the search: fifth not high");
        begin
            logic [7:0] held;
            held = {trim, done, sat};
            mode = 1'b1;
            repeat (16) @(posedge clk);
            mode = 1'b0;
            repeat (16) @(posedge clk);
            if ({trim, done, sat, model.fifth} !== {held, 1'b1}) fail("mode moved while running: outputs moved");
        end
        drop_en("disable after mode moved");
        repeat (3) @(posedge clk);
        calibrate(10e-6, 1.0, "mode taken at the next en");
        if (model.fifth !== 1'b0) fail("mode taken at the next en: fifth high");
        drop_en("disable after the next en");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
