// ===========================================================================
// prbs7_checker.sv         Self-synchronising PRBS7 check of each word
// ===========================================================================

module prbs7_checker (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [63:0] word,
    output logic        error
);

    logic [6:0]  history;
    logic [70:0] stream;
    logic [63:0] mismatch;
    logic [69:0] same;
    logic [63:0] long_run;

    // stream bit k + 7 is word bit k, history the last word's final seven
    assign stream = {word, history};

    // x^7 + x^6 + 1 on the received bits themselves
    assign mismatch = stream[70:7] ^ stream[64:1] ^ stream[63:0];

    // An all-zero stream obeys the recurrence, so a run of more than seven
    // equal bits, which PRBS7 never holds, is an error as well.
    assign same     = ~(stream[70:1] ^ stream[69:0]);
    assign long_run = same[63:0] & same[64:1] & same[65:2] & same[66:3]
                    & same[67:4] & same[68:5] & same[69:6];

    assign error = |mismatch | |long_run;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) history <= '0;
        else        history <= word[63:57];

endmodule
