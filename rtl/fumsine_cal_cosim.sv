// d_cosim maps the first node of each bracketed list to the top bit, so the
// vectors follow the port order of the fumsine_cal subcircuit from the left.
module fumsine_cal_cosim (
    input  logic [3:0]  in_vec,
    output logic [13:0] out_vec
);

    logic [5:0] trim;
    logic half, bias_on, run, fifth, sample, strobe, done, sat;

    fumsine_cal core (
        .clk(in_vec[3]),
        .en(in_vec[2]),
        .cmp(in_vec[1]),
        .mode(in_vec[0]),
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

    assign out_vec = {trim, half, bias_on, run, fifth, sample, strobe, done, sat};

endmodule
