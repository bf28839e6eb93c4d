// ===========================================================================
// homshift_logic.sv        Training logic of the receiver slice
// ===========================================================================

// SKIP_WORDS is counted from the code change to the counter, and covers the
// DAC's settling plus the latency, rounded up, plus one word. The benches
// read its default from this line, so it stays a plain number. The centring
// time-out applies to each threshold and lies above a walk and a scan from
// rail to rail.
module homshift_logic #(
    parameter int SKIP_WORDS             = 6,
    parameter int BRACKET_WORDS          = 256,
    parameter int CENTRE_WORDS           = 64,
    parameter int MONITOR_WORDS          = 4096,
    parameter int BRACKET_TIMEOUT        = 8192,
    parameter int CENTRE_TIMEOUT         = 32768,
    parameter int FILTER_CHARGE_WORDS    = 2,
    parameter int FILTER_DISCHARGE_WORDS = 2,
    parameter int FILTER_TIMEOUT         = 256
) (
    input  logic        clk,
    input  logic        rst_n,

    // lane
    input  logic [31:0] d,
    input  logic        monitor_upper,
    input  logic        monitor_lower,
    output logic [7:0]  code_upper,
    output logic [7:0]  code_lower,
    output logic [63:0] word,
    output logic        done,
    output logic        fail,

    // filter replica
    input  logic        filter_high,
    output logic        filter_run,
    output logic [4:0]  filter_code,

    // registers
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    output logic [15:0] rdata
);

    // -----------------------------------------------------------------------
    // Reset
    // -----------------------------------------------------------------------
    // Reset is asserted asynchronously, because the word clock comes from
    // dividers that are themselves held in reset, and released on the word
    // clock through two flip-flops.

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // -----------------------------------------------------------------------
    // Word and checks
    // -----------------------------------------------------------------------

    logic [63:0] pattern;
    logic        loopback;
    logic        word_error;
    logic [1:0]  marks;

    word_deserialiser deserialiser (
        .clk   (clk),
        .rst_n (reset_n),
        .d     (d),
        .word  (word)
    );

    prbs7_generator generator (
        .clk     (clk),
        .rst_n   (reset_n),
        .enable  (loopback),
        .pattern (pattern)
    );

    prbs7_checker prbs_check (
        .clk   (clk),
        .rst_n (reset_n),
        .word  (loopback ? pattern : word),
        .error (word_error)
    );

    // monitor samples, registered like the word
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) marks <= '0;
        else          marks <= {monitor_lower, monitor_upper};

    // -----------------------------------------------------------------------
    // Counters and sequencer
    // -----------------------------------------------------------------------

    logic              measure;
    logic [15:0]       window;
    logic              finished;
    logic [15:0]       errors;
    logic [15:0]       marks_upper;
    logic [15:0]       marks_lower;
    logic              start;
    logic              manual;
    logic [7:0]        manual_upper;
    logic [7:0]        manual_lower;
    logic              busy;
    logic              rail_upper;
    logic              rail_lower;
    logic              timeout_bracket;
    logic              timeout_centre;
    logic [15:0]       training_words;
    logic              trim_start;
    logic              trim_ended;
    logic              trim_failed;
    logic              manual_filter;
    logic [4:0]        manual_filter_code;
    logic              rail_filter;
    logic              timeout_filter;

    filter_trim #(
        .CHARGE_WORDS    (FILTER_CHARGE_WORDS),
        .DISCHARGE_WORDS (FILTER_DISCHARGE_WORDS),
        .TIMEOUT         (FILTER_TIMEOUT)
    ) trim (
        .clk         (clk),
        .rst_n       (reset_n),
        .start       (trim_start),
        .ended       (trim_ended),
        .failed      (trim_failed),
        .manual      (manual_filter),
        .manual_code (manual_filter_code),
        .filter_high (filter_high),
        .filter_run  (filter_run),
        .filter_code (filter_code),
        .rail        (rail_filter),
        .timeout     (timeout_filter)
    );

    word_counters #(
        .SKIP_WORDS (SKIP_WORDS)
    ) counters (
        .clk         (clk),
        .rst_n       (reset_n),
        .start       (measure),
        .window      (window),
        .word_error  (word_error),
        .mark_upper  (marks[0]),
        .mark_lower  (marks[1]),
        .finished    (finished),
        .errors      (errors),
        .marks_upper (marks_upper),
        .marks_lower (marks_lower)
    );

    training_sequencer #(
        .BRACKET_WORDS   (BRACKET_WORDS),
        .CENTRE_WORDS    (CENTRE_WORDS),
        .MONITOR_WORDS   (MONITOR_WORDS),
        .BRACKET_TIMEOUT (BRACKET_TIMEOUT),
        .CENTRE_TIMEOUT  (CENTRE_TIMEOUT)
    ) sequencer (
        .clk             (clk),
        .rst_n           (reset_n),
        .start           (start),
        .manual          (manual),
        .manual_upper    (manual_upper),
        .manual_lower    (manual_lower),
        .trim_start      (trim_start),
        .trim_ended      (trim_ended),
        .trim_failed     (trim_failed),
        .measure         (measure),
        .window          (window),
        .finished        (finished),
        .errors          (errors),
        .marks_upper     (marks_upper),
        .marks_lower     (marks_lower),
        .code_upper      (code_upper),
        .code_lower      (code_lower),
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
    // Registers
    // -----------------------------------------------------------------------

    register_block registers (
        .clk                (clk),
        .rst_n              (reset_n),
        .addr               (addr),
        .wdata              (wdata),
        .write              (write),
        .rdata              (rdata),
        .start              (start),
        .manual             (manual),
        .loopback           (loopback),
        .manual_upper       (manual_upper),
        .manual_lower       (manual_lower),
        .manual_filter      (manual_filter),
        .manual_filter_code (manual_filter_code),
        .done               (done),
        .busy               (busy),
        .fail               (fail),
        .rail_upper         (rail_upper),
        .rail_lower         (rail_lower),
        .rail_filter        (rail_filter),
        .timeout_bracket    (timeout_bracket),
        .timeout_centre     (timeout_centre),
        .timeout_filter     (timeout_filter),
        .code_upper         (code_upper),
        .code_lower         (code_lower),
        .filter_code        (filter_code),
        .errors             (errors),
        .marks_upper        (marks_upper),
        .marks_lower        (marks_lower),
        .training_words     (training_words)
    );

endmodule
