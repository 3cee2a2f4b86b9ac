module fumsine_cal #(
    parameter int SETTLE_STEPS = 6,
    parameter int STEPS_PER_BIT = 3
) (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    input  logic       mode,
    output logic [5:0] trim,
    output logic       half,
    output logic       bias_on,
    output logic       run,
    output logic       fifth,
    output logic       sample,
    output logic       strobe,
    output logic       done,
    output logic       sat
);

    localparam int LONGEST = (SETTLE_STEPS > STEPS_PER_BIT) ? SETTLE_STEPS : STEPS_PER_BIT;
    localparam int COUNT_BITS = (LONGEST > 2) ? $clog2(LONGEST) : 1;
    localparam logic [COUNT_BITS-1:0] SETTLE_LAST = COUNT_BITS'(SETTLE_STEPS - 1);
    localparam logic [COUNT_BITS-1:0] BIT_PENULTIMATE = COUNT_BITS'(STEPS_PER_BIT - 2);

    // sampling window, in prescaler counts before the step edge at 8
    localparam logic [3:0] OPEN_FIRST = 4'd4;
    localparam logic [3:0] STROBE_AT = 4'd5;

    initial begin
        if (SETTLE_STEPS < 0 || STEPS_PER_BIT < 1) $fatal(1, "fumsine_cal: bad step counts");
    end

    logic [1:0] enable_sync;
    logic       reset_n;
    logic [3:0] prescale;
    logic       step_clk;
    logic       settling;
    logic       measure;
    logic       done_seen;
    logic       measure_seen;
    logic [COUNT_BITS-1:0] step_count;
    logic [5:0] test_bit;
    logic [5:0] decided;
    logic       mode_held;

    // reset release
    always_ff @(posedge clk or negedge en)
        if (!en) enable_sync <= 2'b00;
        else enable_sync <= {enable_sync[0], 1'b1};

    assign reset_n = enable_sync[1];
    assign bias_on = enable_sync[1];

    // mode, taken at the first clock after en rises and held until en falls;
    // the clock gate at the clk pin passes no edge while en is low
    always_ff @(posedge clk or negedge en)
        if (!en) mode_held <= 1'b0;
        else if (!enable_sync[0]) mode_held <= mode;

    // prescaler and step clock
    // the count resets to 8 so that the first step after release is a whole
    // 16 clocks, and it stops once the code is held to keep the logic quiet
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) prescale <= 4'd8;
        else if (!done_seen) prescale <= prescale + 4'd1;

    // the flow defines FUMSINE_CELLS and gets a kit clock buffer here, on
    // whose output the step clock is created; a generated clock on the
    // divider register's own output crashes the clock tree builder
`ifdef FUMSINE_CELLS
    sky130_fd_sc_hd__clkbuf_16 step_buffer (.A(prescale[3]), .X(step_clk));
`else
    assign step_clk = prescale[3];
`endif

    // step state in the clk domain
    // The step clock leaves the divider up to 2 ns after its clk edge at the
    // slow corner, so done and measure are taken over at count 9, one whole
    // clk period after the first edge at which they could still be moving.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            done_seen <= 1'b0;
            measure_seen <= (SETTLE_STEPS == 0 && STEPS_PER_BIT == 1);
            run <= 1'b0;
            fifth <= 1'b0;
        end else begin
            if (prescale == 4'd9) begin
                done_seen <= done;
                measure_seen <= measure;
            end
            run <= done_seen;
            // the drive routes the fundamental mode through the search and
            // the held mode from the edge at which run rises
            fifth <= done_seen && mode_held;
        end

    // sampling and strobe
    // sample stays low through count 10, until measure_seen has followed the
    // step edge, so that it never reopens after the last decision
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            sample <= 1'b0;
            strobe <= 1'b0;
        end else begin
            sample <= !done_seen && !(measure_seen && prescale >= OPEN_FIRST && prescale <= 4'd9);
            strobe <= !done_seen && measure_seen && prescale == STROBE_AT;
        end

    // successive approximation
    assign decided = cmp ? trim : (trim & ~test_bit);

    always_ff @(posedge step_clk or negedge reset_n)
        if (!reset_n) begin
            settling <= (SETTLE_STEPS > 0);
            measure <= (SETTLE_STEPS == 0 && STEPS_PER_BIT == 1);
            step_count <= '0;
            test_bit <= 6'b100000;
            trim <= 6'b100000;
            half <= 1'b0;
            done <= 1'b0;
            sat <= 1'b0;
        end else if (!done) begin
            if (settling) begin
                if (step_count == SETTLE_LAST) begin
                    settling <= 1'b0;
                    step_count <= '0;
                    measure <= (STEPS_PER_BIT == 1);
                end else begin
                    step_count <= step_count + 1'b1;
                end
            end else if (!measure) begin
                step_count <= step_count + 1'b1;
                measure <= (step_count == BIT_PENULTIMATE);
            end else if (!test_bit[0]) begin
                trim <= decided | (test_bit >> 1);
                test_bit <= test_bit >> 1;
                step_count <= '0;
                measure <= (STEPS_PER_BIT == 1);
            end else begin
                trim <= decided;
                measure <= 1'b0;
                half <= 1'b1;
                done <= 1'b1;
                sat <= (decided == 6'b111111 && cmp) || (decided == 6'b000000 && !cmp);
            end
        end

endmodule
