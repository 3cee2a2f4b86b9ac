`timescale 1ps / 1fs

module fumsine_model_tb;

    // the model's step and the enable edge, in ps
    localparam real STEP = 25.0;
    localparam real EN_RISE = 20000.0;

    // clock period, 320 MHz unless a +clock_ps is given, and the tone's
    real clock_period = 3125.0;
    real tone;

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

    initial begin
        void'($value$plusargs("clock_ps=%f", clock_period));
        tone = 16.0 * clock_period;
        forever #(clock_period / 2) clk = !clk;
    end

    string wave;
    int periods;
    int file;
    real done_at;
    real tone_end;
    int hold_code;
    int mode_value;

    initial begin
        if (!$value$plusargs("wave=%s", wave)) wave = "model_wave.txt";
        if (!$value$plusargs("periods=%d", periods)) periods = 3;
        if (!$value$plusargs("iref=%f", iref)) iref = 10e-6;
        if (!$value$plusargs("hold_code=%d", hold_code)) hold_code = -1;
        if (!$value$plusargs("mode=%d", mode_value)) mode_value = 0;
        mode = mode_value != 0;

        #1;
        vdda = model.value("vdda", 0, 0);
        vccd = model.value("gate_high", 0, 0);
        vss = 0.0;

        // reference 201.3 mV below vdda, as the whole-circuit benches set it
        vref = vdda - 0.2013;

        #(EN_RISE - 1) en = 1'b1;
        for (int clock = 0; clock < 2000 && !done; clock++) @(posedge clk);
        if (!done) $fatal(1, "fumsine_model_tb: no done");
        @(negedge clk);
        done_at = $realtime;

        // a code other than the one found, for the amplitude before trim
        if (hold_code >= 0) force model.trim = 6'(hold_code);

        // settled period on the step grid
        tone_end = STEP * $ceil((done_at + periods * tone) / STEP);
        #(tone_end - tone - $realtime + STEP / 2);

        file = $fopen(wave, "w");
        if (file == 0) $fatal(1, "fumsine_model_tb: cannot write %s", wave);
        for (int point = 0; point <= int'(tone / STEP); point++) begin
            $fdisplay(file, "%.6e %.9e", point * STEP * 1e-12, outp - outn);
            #(STEP);
        end
        $fclose(file);

        $display("held_code = %0d", trim);
        $display("sat = %0d", sat);
        $display("fifth = %0d", model.fifth);
        $display("cal_us = %.4f", (done_at - EN_RISE) * 1e-6);
        $finish;
    end

endmodule
