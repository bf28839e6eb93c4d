// ===========================================================================
// word_deserialiser.sv     Last 1:2 stage into the 64-bit word
// ===========================================================================

module word_deserialiser (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] d,
    output logic [63:0] word
);

    // Line i carries word positions r(i) and r(i) + 32, where r(i) is the
    // five-bit reversal of i, because every 1:2 stage upstream splits even
    // and odd bits.
    function automatic int reversed(input int line);
        int result;
        result = 0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (line & (1 << bit_index))
                result |= 1 << (4 - bit_index);
        return result;
    endfunction

    logic [31:0] first_half;
    logic [63:0] in_order;

    // first half-word, launched on the rising edge
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) first_half <= '0;
        else        first_half <= d;

    // positions in time order, earliest at bit 0
    for (genvar line = 0; line < 32; line++) begin : lines
        localparam int POSITION = reversed(line);
        assign in_order[POSITION]      = first_half[line];
        assign in_order[POSITION + 32] = d[line];
    end

    // second half-word, launched on the falling edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) word <= '0;
        else        word <= in_order;

endmodule
