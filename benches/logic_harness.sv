// ===========================================================================
// logic_harness.sv         Word clock and half-word drive for the logic
// ===========================================================================

`timescale 1ps/1ps

// SKIP_WORDS is left at the logic's own default, the value that the chip is built with.
module logic_harness #(
    parameter int BRACKET_TIMEOUT        = 8192,
    parameter int CENTRE_TIMEOUT         = 32768,
    parameter int FILTER_CHARGE_WORDS    = 2,
    parameter int FILTER_DISCHARGE_WORDS = 2,
    parameter int FILTER_TIMEOUT         = 256
);

    localparam int HALF_PERIOD = 3200;   // 156.25 MHz word clock
    localparam int LAUNCH      = 1000;   // half-words change 1 ns after each edge

    // driven by the bench
    logic        clk = 1'b0;
    logic        rst_n;
    logic [65:0] drive;            // monitor lower, upper, then the half-words on d
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic        write;
    logic        filter_high;

    // read by the bench, one handle a word
    logic [31:0] d;
    logic [7:0]  code_upper;
    logic [7:0]  code_lower;
    logic [63:0] word;
    logic        done;
    logic        fail;
    logic [15:0] rdata;
    logic        filter_run;
    logic [4:0]  filter_code;
    logic [23:0] pins;

    assign pins = {filter_run, filter_code, done, fail, code_upper, code_lower};

    always #HALF_PERIOD clk = ~clk;

    // The bench writes both half-words just after a rising edge. Each reaches
    // d one launch delay after the edge that starts its half of the period,
    // as from the 1:2 stage ahead, so neither edge of the logic sees a change.
    logic launched;
    assign #LAUNCH launched = clk;
    assign d = launched ? drive[31:0] : drive[63:32];

    homshift_logic #(
        .BRACKET_TIMEOUT        (BRACKET_TIMEOUT),
        .CENTRE_TIMEOUT         (CENTRE_TIMEOUT),
        .FILTER_CHARGE_WORDS    (FILTER_CHARGE_WORDS),
        .FILTER_DISCHARGE_WORDS (FILTER_DISCHARGE_WORDS),
        .FILTER_TIMEOUT         (FILTER_TIMEOUT)
    ) dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .d             (d),
        .monitor_upper (drive[64]),
        .monitor_lower (drive[65]),
        .code_upper    (code_upper),
        .code_lower    (code_lower),
        .word          (word),
        .done          (done),
        .fail          (fail),
        .filter_high   (filter_high),
        .filter_run    (filter_run),
        .filter_code   (filter_code),
        .addr          (addr),
        .wdata         (wdata),
        .write         (write),
        .rdata         (rdata)
    );

endmodule
