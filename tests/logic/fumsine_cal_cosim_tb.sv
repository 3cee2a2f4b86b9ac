`timescale 1ns / 1ps

// the vector order must match the node lists of the d_cosim instance in
// spice/fumsine_cal.spice (clk en cmp in, trim5 down to sat out)
module fumsine_cal_cosim_tb;

    logic clk = 1'b0;
    logic en = 1'b1;
    logic cmp = 1'b0;
    logic mode = 1'b0;
    logic [13:0] out_vec;
    logic [5:0] trim;
    logic half, bias_on, run, fifth, sample, strobe, done, sat;

    fumsine_cal_cosim wrapped (
        .in_vec({clk, en, cmp, mode}),
        .out_vec(out_vec)
    );

    fumsine_cal reference (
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

    int failures = 0;
    int seed = 7;

    always #1.5625 clk = !clk;

    // fixed-seed decisions, one for each strobe
    always @(posedge strobe) cmp <= $random(seed) & 1;

    always @(negedge clk)
        if (out_vec !== {trim[5], trim[4], trim[3], trim[2], trim[1], trim[0],
                         half, bias_on, run, fifth, sample, strobe, done, sat}) begin
            failures++;
            $display("FAIL %0.3f ns: out_vec %b", $realtime, out_vec);
        end

    initial begin
        #0.1 en = 1'b0;
        repeat (3) begin
            #20 en = 1'b1;
            wait (done);
            #100 en = 1'b0;
        end
        $display("cosim_failures = %0d", failures);
        if (failures != 0) $fatal(1, "fumsine_cal_cosim_tb: failed");
        $finish;
    end

endmodule
