// ===========================================================================
// sequencer_tb.sv          Training sequencer on set clean ranges
// ===========================================================================

`timescale 1ns/1ps

module sequencer_tb #(
    parameter int CENTRE_TIMEOUT = 32768
);

    // -----------------------------------------------------------------------
    // Case settings
    // -----------------------------------------------------------------------
    // Each threshold has a range of clean codes, and the mark counts fall four
    // a code so that bracketing starts the scan near the given code. An unknown
    // count (X or Z) is returned at one code of one threshold.

    int upper_low, upper_high, lower_low, lower_high;
    int upper_start, lower_start;
    int unknown_side, unknown_code, unknown_z;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              measure;
    logic [15:0]       window;
    logic              finished = 1'b0;
    logic [15:0]       errors = '0;
    logic [15:0]       marks_upper = '0;
    logic [15:0]       marks_lower = '0;
    logic [7:0]        dac_upper;
    logic [7:0]        dac_lower;
    logic signed [7:0] code_upper;
    logic signed [7:0] code_lower;
    logic              busy, done, fail;
    logic              rail_upper, rail_lower, timeout_bracket, timeout_centre;
    logic [15:0]       training_words;

    always #1 clk = ~clk;

    // the sequencer's codes leave it in sign and magnitude
    assign code_upper = dac_upper[7] ? -$signed({1'b0, dac_upper[6:0]}) : $signed({1'b0, dac_upper[6:0]});
    assign code_lower = dac_lower[7] ? -$signed({1'b0, dac_lower[6:0]}) : $signed({1'b0, dac_lower[6:0]});

    training_sequencer #(
        .CENTRE_TIMEOUT (CENTRE_TIMEOUT)
    ) dut (
        .clk             (clk),
        .rst_n           (rst_n),
        .start           (1'b0),
        .manual          (1'b0),
        .manual_upper    (8'd0),
        .manual_lower    (8'd0),
        .trim_start      (),
        .trim_ended      (1'b1),      // the trim ends at once
        .trim_failed     (1'b0),
        .measure         (measure),
        .window          (window),
        .finished        (finished),
        .errors          (errors),
        .marks_upper     (marks_upper),
        .marks_lower     (marks_lower),
        .code_upper      (dac_upper),
        .code_lower      (dac_lower),
        .busy            (busy),
        .done            (done),
        .fail            (fail),
        .rail_upper      (rail_upper),
        .rail_lower      (rail_lower),
        .timeout_bracket (timeout_bracket),
        .timeout_centre  (timeout_centre),
        .training_words  (training_words)
    );

    // -----------------------------------------------------------------------
    // Counters
    // -----------------------------------------------------------------------

    function automatic logic [15:0] marks(input int code, input int plateau_centre);
        int count;
        count = 128 + 4 * (plateau_centre - code);
        if (count < 0)   count = 0;
        if (count > 256) count = 256;
        return 16'(count);
    endfunction

    function automatic logic [15:0] count_errors();
        if ((unknown_side == 0 && code_upper == unknown_code)
                || (unknown_side == 1 && code_lower == unknown_code))
            return unknown_z ? 16'bz : 16'bx;
        if (code_upper < upper_low || code_upper > upper_high
                || code_lower < lower_low || code_lower > lower_high)
            return 16'd9;
        return 16'd0;
    endfunction

    // a window ends three words after its start
    int remaining = 0;

    always @(posedge clk) begin
        finished <= 1'b0;
        if (measure)
            remaining <= 3;
        else if (remaining == 1) begin
            remaining   <= 0;
            finished    <= 1'b1;
            errors      <= count_errors();
            marks_upper <= marks(code_upper, upper_start - 16);
            marks_lower <= marks(code_lower, lower_start + 16);
        end else if (remaining > 0)
            remaining <= remaining - 1;
    end

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("upper_low=%d", upper_low) || !$value$plusargs("upper_high=%d", upper_high)
                || !$value$plusargs("lower_low=%d", lower_low) || !$value$plusargs("lower_high=%d", lower_high)
                || !$value$plusargs("upper_start=%d", upper_start)
                || !$value$plusargs("lower_start=%d", lower_start)) begin
            $display("error: a clean range or start code is missing");
            $finish;
        end
        if (!$value$plusargs("unknown_side=%d", unknown_side)) unknown_side = -1;
        if (!$value$plusargs("unknown_code=%d", unknown_code)) unknown_code = 1000;
        if (!$value$plusargs("unknown_z=%d", unknown_z))       unknown_z = 0;

        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        fork
            wait (done || fail);
            repeat (200000) @(posedge clk);
        join_any
        repeat (2) @(posedge clk);
        $display("result done=%0d fail=%0d code_upper=%0d code_lower=%0d rail_upper=%0d rail_lower=%0d timeout_bracket=%0d timeout_centre=%0d start_upper=%0d start_lower=%0d",
                 done, fail, code_upper, code_lower, rail_upper, rail_lower,
                 timeout_bracket, timeout_centre, dut.start_upper, dut.start_lower);
        $finish;
    end

endmodule
