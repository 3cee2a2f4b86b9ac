`timescale 1ns / 1ps

module fumsine_cal_power_tb;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic cmp = 1'b0;
    logic mode = 1'b0;
    logic [5:0] trim;
    logic half, bias_on, run, fifth, sample, strobe, done, sat;

    fumsine_cal dut (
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

    always #1.5625 clk = !clk;

    // comparator
    // the drop is too small below code 37, and cmp settles 1.9 ns after strobe
    always @(posedge strobe) cmp <= #1.9 (trim < 6'd37);

    // one calibration
    // the dump runs from the release of en to done, the window whose
    // activity is reported
    initial begin
        #20 en = 1'b1;
        $dumpfile("calibration.vcd");
        $dumpvars(0, dut);
        fork
            wait (done);
            #5000 $display("power bench: no done within 5 us");
        join_any
        $dumpoff;

        // the code flops may settle a few gate delays after done
        #1;
        if (!done || trim != 6'd36) begin
            $display("power bench: failed, done %b trim %0d", done, trim);
            $fatal(1);
        end
        $display("power bench: done, trim %0d at %0.3f ns", trim, $realtime);
        $finish;
    end

endmodule
