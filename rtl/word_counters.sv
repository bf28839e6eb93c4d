// ===========================================================================
// word_counters.sv         Error and mark counts over a window of words
// ===========================================================================

// SKIP_WORDS has no default here, so the one in homshift_logic is the only one.
module word_counters #(
    parameter int SKIP_WORDS
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] window,
    input  logic        word_error,
    input  logic        mark_upper,
    input  logic        mark_lower,
    output logic        finished,
    output logic [15:0] errors,
    output logic [15:0] marks_upper,
    output logic [15:0] marks_lower
);

    typedef enum logic [1:0] {IDLE, SKIP, COUNT} state_t;

    state_t      state;
    logic [15:0] remaining;
    logic [15:0] error_count;
    logic [15:0] upper_count;
    logic [15:0] lower_count;

    // Start comes one word after the code change that it follows, so the
    // edge that sees it is the first of the SKIP_WORDS skipped.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            remaining   <= '0;
            error_count <= '0;
            upper_count <= '0;
            lower_count <= '0;
            finished    <= 1'b0;
            errors      <= '0;
            marks_upper <= '0;
            marks_lower <= '0;
        end else begin
            finished <= 1'b0;

            if (start) begin
                error_count <= '0;
                upper_count <= '0;
                lower_count <= '0;
                if (SKIP_WORDS > 1) begin
                    state     <= SKIP;
                    remaining <= 16'(SKIP_WORDS - 1);
                end else begin
                    state     <= COUNT;
                    remaining <= window;
                end
            end else begin
                case (state)
                    IDLE: ;

                    SKIP:
                        if (remaining == 16'd1) begin
                            state     <= COUNT;
                            remaining <= window;
                        end else
                            remaining <= remaining - 16'd1;

                    COUNT: begin
                        error_count <= error_count + 16'(word_error);
                        upper_count <= upper_count + 16'(mark_upper);
                        lower_count <= lower_count + 16'(mark_lower);
                        remaining   <= remaining - 16'd1;
                        if (remaining == 16'd1) begin
                            state       <= IDLE;
                            finished    <= 1'b1;
                            errors      <= error_count + 16'(word_error);
                            marks_upper <= upper_count + 16'(mark_upper);
                            marks_lower <= lower_count + 16'(mark_lower);
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end

endmodule
