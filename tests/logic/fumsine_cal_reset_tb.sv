`timescale 1ns / 1ps

module fumsine_cal_reset_tb;

    logic clk = 1'b0;
    logic en;
    logic cmp = 1'b0;
    logic [5:0] trim;
    logic half, bias_on, run, sample, strobe, done, sat;

    fumsine_cal dut (
        .clk(clk),
        .en(en),
        .cmp(cmp),
        .trim(trim),
        .half(half),
        .bias_on(bias_on),
        .run(run),
        .sample(sample),
        .strobe(strobe),
        .done(done),
        .sat(sat)
    );

    wire [12:0] outputs = {trim, half, bias_on, run, sample, strobe, done, sat};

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

    initial begin
        #5 en = 1'b0;
        #0.01 reset_seen = 1'b1;
        repeat (4) @(posedge clk);

        // a whole calibration
        #0.7 en = 1'b1;
        wait (done);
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
        wait (done);
        repeat (4) @(posedge clk);

        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
