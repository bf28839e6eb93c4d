// ===========================================================================
// prbs7_generator.sv       PRBS7 pattern, 64 bits a word
// ===========================================================================

module prbs7_generator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    output logic [63:0] pattern
);

    logic [6:0]  state;
    logic [70:0] stream;

    // state holds the last seven bits, oldest at bit 0
    assign stream[6:0] = state;
    for (genvar position = 7; position < 71; position++) begin : bits
        assign stream[position] = stream[position - 6] ^ stream[position - 7];
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state   <= 7'h7f;
            pattern <= '0;
        end else if (enable) begin
            state   <= stream[70:64];
            pattern <= stream[70:7];
        end

endmodule
