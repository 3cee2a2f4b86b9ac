`timescale 1ns / 1ps

module fumsine_cal_reset_tb;

    logic clk = 1'b0;
    logic en;
    logic cmp = 1'b0;
    logic mode = 1'b0;
    logic [5:0] trim;
    logic half, bias_on, run, fifth, sample, strobe, done, sat;

    // +clock_gate feeds the logic as the top's dlclkp does, and +power_up
    // holds en high from time zero with that gate
    bit power_up = 1'b0;
    bit clock_gate = 1'b0;

    initial begin
        power_up = $test$plusargs("power_up");
        clock_gate = power_up || $test$plusargs("clock_gate");
    end

    // kit clock gate
    // a latch of en, transparent while clk is low, so the gated clock starts
    // at the first low phase after en rises and never gives a runt pulse
    logic enable_latch;
    wire gated_clk = clk & enable_latch;
    wire logic_clk = clock_gate ? gated_clk : clk;

    always_latch
        if (!clk) enable_latch = en;

    fumsine_cal dut (
        .clk(logic_clk),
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

    logic running = 1'b1;

    always begin
        if (running) begin
            #1.5625 clk = 1'b1;
            #1.5625 clk = 1'b0;
        end else begin
            #1.5625;
        end
    end

    // every flop powers up unknown; once en has been low, no output may be
    int reset_unknowns = 0;
    logic reset_seen = 1'b0;

    always @(posedge clk or negedge clk or outputs)
        if (reset_seen && $isunknown(outputs)) begin
            reset_unknowns++;
            $display("unknown output %b at %0.3f ns", outputs, $realtime);
        end

    // comparator answers alternate from strobe to strobe
    always @(posedge strobe) #1 cmp = !cmp;

    // no gated edge may follow a falling en; one at the same instant passes
    int logic_edges = 0;
    realtime en_fell = 0.0;

    always @(negedge en) en_fell = $realtime;

    always @(posedge logic_clk) begin
        logic_edges++;
        if (clock_gate && reset_seen && en === 1'b0 && $realtime > en_fell) begin
            $display("gated clock rose with en low at %0.3f ns", $realtime);
            $fatal(1);
        end
    end

    // A calibration takes 386 clocks. The bench stops without its count if
    // done does not follow, so that a hung search fails the run.
    task automatic calibrate;
        fork : calibration
            wait (done);
            begin
                repeat (1000) @(posedge clk);
                $display("no done within 1000 clocks of en at %0.3f ns", $realtime);
                $fatal(1);
            end
        join_any
        disable calibration;
    endtask

    // outputs unknown before the first falling en
    int power_up_unknowns = 0;

    task automatic count_power_up;
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i])) power_up_unknowns++;
        $display("before the first falling en: outputs %b after %0d logic clocks", outputs, logic_edges);
        $display("power_up_unknowns = %0d", power_up_unknowns);
        if (logic_edges < 40) begin
            $display("the logic saw only %0d clocks before en fell", logic_edges);
            $fatal(1);
        end
    endtask

    initial begin
        if (power_up) begin
            // en high from power-up in the fifth mode, then one falling en mid
            // high phase
            en = 1'b1;
            mode = 1'b1;
            repeat (50) @(posedge clk);
            #0.3 count_power_up();
            en = 1'b0;
            cmp = 1'b0;
            #0.01 reset_seen = 1'b1;
            repeat (4) @(posedge clk);
            #2.0 en = 1'b1;
            calibrate();
            repeat (20) @(posedge clk);
            if (trim !== 6'b101010 || done !== 1'b1 || sat !== 1'b0 || fifth !== 1'b1) begin
                $display("calibration after power-up held trim %b, done %b, sat %b, fifth %b", trim, done, sat, fifth);
                $fatal(1);
            end
        end else begin
            #5 en = 1'b0;
            #0.01 reset_seen = 1'b1;
            repeat (4) @(posedge clk);

            // a whole calibration
            #0.7 en = 1'b1;
            calibrate();
            repeat (20) @(posedge clk);

            // en low mid-search, and a stopped clock in reset
            en = 1'b0;
            #20 en = 1'b1;
            repeat (150) @(posedge clk);
            #0.3 en = 1'b0;
            running = 1'b0;
            #200 running = 1'b1;
            repeat (4) @(posedge clk);
            #0.7 en = 1'b1;
            calibrate();
            repeat (4) @(posedge clk);
        end

        $display("logic clocks %0d, trim %b", logic_edges, trim);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
