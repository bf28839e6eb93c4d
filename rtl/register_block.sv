// ===========================================================================
// register_block.sv        Control and status registers
// ===========================================================================

module register_block (
    input  logic        clk,
    input  logic        rst_n,

    // port
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    output logic [15:0] rdata,

    // control
    output logic        start,
    output logic        manual,
    output logic        loopback,
    output logic [7:0]  manual_upper,
    output logic [7:0]  manual_lower,
    output logic        manual_filter,
    output logic [4:0]  manual_filter_code,

    // status
    input  logic        done,
    input  logic        busy,
    input  logic        fail,
    input  logic        rail_upper,
    input  logic        rail_lower,
    input  logic        rail_filter,
    input  logic        timeout_bracket,
    input  logic        timeout_centre,
    input  logic        timeout_filter,
    input  logic [7:0]  code_upper,
    input  logic [7:0]  code_lower,
    input  logic [4:0]  filter_code,
    input  logic [15:0] errors,
    input  logic [15:0] marks_upper,
    input  logic [15:0] marks_lower,
    input  logic [15:0] training_words
);

    // -----------------------------------------------------------------------
    // Address map
    // -----------------------------------------------------------------------

    localparam logic [3:0] CONTROL        = 4'h0;
    localparam logic [3:0] MANUAL_UPPER   = 4'h1;
    localparam logic [3:0] MANUAL_LOWER   = 4'h2;
    localparam logic [3:0] STATUS         = 4'h3;
    localparam logic [3:0] CODE_UPPER     = 4'h4;
    localparam logic [3:0] CODE_LOWER     = 4'h5;
    localparam logic [3:0] ERRORS         = 4'h6;
    localparam logic [3:0] MARKS_UPPER    = 4'h7;
    localparam logic [3:0] MARKS_LOWER    = 4'h8;
    localparam logic [3:0] TRAINING_WORDS = 4'h9;
    localparam logic [3:0] FILTER         = 4'hA;

    // -----------------------------------------------------------------------
    // Writes
    // -----------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start              <= 1'b0;
            manual             <= 1'b0;
            loopback           <= 1'b0;
            manual_upper       <= '0;
            manual_lower       <= '0;
            manual_filter      <= 1'b0;
            manual_filter_code <= '0;
        end else begin
            start <= write && addr == CONTROL && wdata[0];
            if (write)
                case (addr)
                    CONTROL: begin
                        manual   <= wdata[1];
                        loopback <= wdata[2];
                    end
                    MANUAL_UPPER: manual_upper <= wdata[7:0];
                    MANUAL_LOWER: manual_lower <= wdata[7:0];
                    FILTER: begin
                        manual_filter      <= wdata[5];
                        manual_filter_code <= wdata[4:0];
                    end
                    default: ;
                endcase
        end

    // -----------------------------------------------------------------------
    // Reads, one word after the address
    // -----------------------------------------------------------------------

    logic [15:0] selected;

    always_comb
        case (addr)
            CONTROL:        selected = {13'd0, loopback, manual, 1'b0};
            MANUAL_UPPER:   selected = {8'd0, manual_upper};
            MANUAL_LOWER:   selected = {8'd0, manual_lower};
            STATUS:         selected = {8'd0, timeout_filter, timeout_centre, timeout_bracket,
                                        rail_lower, rail_upper, fail, busy, done};
            CODE_UPPER:     selected = {8'd0, code_upper};
            CODE_LOWER:     selected = {8'd0, code_lower};
            ERRORS:         selected = errors;
            MARKS_UPPER:    selected = marks_upper;
            MARKS_LOWER:    selected = marks_lower;
            TRAINING_WORDS: selected = training_words;
            FILTER:         selected = {8'd0, timeout_filter, rail_filter, manual_filter,
                                        filter_code};
            default:        selected = '0;
        endcase

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rdata <= '0;
        else        rdata <= selected;

endmodule
