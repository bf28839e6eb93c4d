// ===========================================================================
// training_sequencer.sv    Filter trim, bracketing and centring
// ===========================================================================

module training_sequencer #(
    parameter int BRACKET_WORDS   = 256,
    parameter int CENTRE_WORDS    = 64,
    parameter int MONITOR_WORDS   = 4096,
    parameter int BRACKET_TIMEOUT = 8192,
    parameter int CENTRE_TIMEOUT  = 32768
) (
    input  logic              clk,
    input  logic              rst_n,

    // control
    input  logic              start,
    input  logic              manual,
    input  logic [7:0]        manual_upper,
    input  logic [7:0]        manual_lower,

    // filter trim
    output logic              trim_start,
    input  logic              trim_ended,
    input  logic              trim_failed,

    // counters
    output logic              measure,
    output logic [15:0]       window,
    input  logic              finished,
    input  logic [15:0]       errors,
    input  logic [15:0]       marks_upper,
    input  logic [15:0]       marks_lower,

    // DAC codes, sign and magnitude, and status
    output logic [7:0]        code_upper,
    output logic [7:0]        code_lower,
    output logic              busy,
    output logic              done,
    output logic              fail,
    output logic              rail_upper,
    output logic              rail_lower,
    output logic              timeout_bracket,
    output logic              timeout_centre,
    output logic [15:0]       training_words
);

    // -----------------------------------------------------------------------
    // Targets and limits
    // -----------------------------------------------------------------------

    // Plateau edges: upper 12.5 and 37.5 %, lower 62.5 and 87.5 % marks.
    localparam logic [15:0] UPPER_HIGH_SIDE = 16'(BRACKET_WORDS / 8);
    localparam logic [15:0] UPPER_LOW_SIDE  = 16'(BRACKET_WORDS * 3 / 8);
    localparam logic [15:0] LOWER_HIGH_SIDE = 16'(BRACKET_WORDS * 5 / 8);
    localparam logic [15:0] LOWER_LOW_SIDE  = 16'(BRACKET_WORDS * 7 / 8);

    localparam logic signed [9:0] TOP    = 10'sd127;
    localparam logic signed [9:0] BOTTOM = -10'sd127;

    typedef enum logic [2:0] {IDLE, TRIM, BRACKET, CENTRE, DONE, FAILED, MANUAL} state_t;
    typedef enum logic [1:0] {FIRST, WALK, UP, DOWN} scan_t;

    state_t            state;
    scan_t             scan;
    logic              waiting;
    logic [19:0]       phase_words;

    // bracketing
    logic              side;               // 0 high side, 1 low side
    logic [2:0]        step;               // 0 sign, then magnitude bits 6 to 0
    logic              negative_upper;
    logic              negative_lower;
    logic [6:0]        magnitude_upper;
    logic [6:0]        magnitude_lower;
    logic signed [7:0] high_upper;
    logic signed [7:0] high_lower;
    logic signed [7:0] start_upper;
    logic signed [7:0] start_lower;

    // centring
    logic              lower_turn;
    logic signed [7:0] origin;
    logic signed [7:0] edge_high;
    logic [7:0]        offset;
    logic              below;

    // -----------------------------------------------------------------------
    // Helpers
    // -----------------------------------------------------------------------

    function automatic logic signed [7:0] signed_code(input logic negative, input logic [6:0] magnitude);
        return negative ? -$signed({1'b0, magnitude}) : $signed({1'b0, magnitude});
    endfunction

    // Nearest code to the mean. A tie rounds away from zero, so that sub-eyes
    // mirrored about zero train to mirrored codes on the sign-magnitude DAC.
    function automatic logic signed [7:0] mean(input logic signed [7:0] a, input logic signed [7:0] b);
        logic signed [8:0] sum;
        logic signed [8:0] rounded;
        sum     = 9'(a) + 9'(b);
        rounded = sum + (sum < 0 ? 9'sd0 : 9'sd1);
        return 8'(rounded >>> 1);
    endfunction

    function automatic logic in_range(input logic signed [9:0] code);
        return code <= TOP && code >= BOTTOM;
    endfunction

    function automatic logic [7:0] to_sign_magnitude(input logic signed [7:0] code);
        logic [7:0] magnitude;
        magnitude = code[7] ? 8'(-code) : 8'(code);
        return {code[7], magnitude[6:0]};
    endfunction

    function automatic logic signed [7:0] to_signed(input logic [7:0] code);
        return code[7] ? -$signed({1'b0, code[6:0]}) : $signed({1'b0, code[6:0]});
    endfunction

    // -----------------------------------------------------------------------
    // Codes
    // -----------------------------------------------------------------------
    // The code registers drive the DAC pins, so each code is converted to
    // sign and magnitude ahead of its register and reaches the DAC without a
    // glitch or an extra word. The sequence works on the signed values read
    // back. It never leaves -127..127, and a manual minus zero is taken as
    // plus zero.

    logic signed [7:0] signed_upper;
    logic signed [7:0] signed_lower;
    logic [7:0]        manual_code_upper;
    logic [7:0]        manual_code_lower;

    assign signed_upper      = to_signed(code_upper);
    assign signed_lower      = to_signed(code_lower);
    assign manual_code_upper = {manual_upper[7] && manual_upper[6:0] != '0, manual_upper[6:0]};
    assign manual_code_lower = {manual_lower[7] && manual_lower[6:0] != '0, manual_lower[6:0]};

    // -----------------------------------------------------------------------
    // Successive approximation, one comparator
    // -----------------------------------------------------------------------
    // Marks fall as the code rises. A positive search keeps a bit while the
    // count is above the target and a negative one while it is not.

    logic [15:0] target_upper, target_lower;
    logic        negative_upper_next, negative_lower_next;
    logic [6:0]  magnitude_upper_next, magnitude_lower_next;
    logic [6:0]  bit_now, bit_next;

    assign target_upper = side ? UPPER_LOW_SIDE : UPPER_HIGH_SIDE;
    assign target_lower = side ? LOWER_LOW_SIDE : LOWER_HIGH_SIDE;
    assign bit_now      = (step == 3'd0) ? 7'd0 : 7'(7'h40 >> (step - 3'd1));
    assign bit_next     = 7'(7'h40 >> step);

    always_comb begin
        negative_upper_next      = negative_upper;
        negative_lower_next      = negative_lower;
        magnitude_upper_next = magnitude_upper;
        magnitude_lower_next = magnitude_lower;
        if (step == 3'd0) begin
            negative_upper_next      = !(marks_upper > target_upper);
            negative_lower_next      = !(marks_lower > target_lower);
            magnitude_upper_next = '0;
            magnitude_lower_next = '0;
        end else begin
            if ((marks_upper > target_upper) != negative_upper)
                magnitude_upper_next = magnitude_upper | bit_now;
            if ((marks_lower > target_lower) != negative_lower)
                magnitude_lower_next = magnitude_lower | bit_now;
        end
    end

    // -----------------------------------------------------------------------
    // Centring scan
    // -----------------------------------------------------------------------

    logic signed [7:0] scanned;
    logic signed [7:0] scan_start;
    logic signed [9:0] plus_next, minus_next, plus_after, minus_after;
    logic signed [9:0] up_next, down_next;
    logic signed [7:0] centre;

    // next move of the scan after a window
    scan_t             scan_next;
    logic signed [9:0] code_next;
    logic [7:0]        offset_next;
    logic              below_next;
    logic              origin_load;
    logic              edge_load;
    logic              centred;
    logic              railed;

    // Case equality, so that an unknown count reads as errors in simulation
    // and never as a clean code.
    logic clean;
    assign clean = errors === 16'd0;

    assign scanned     = lower_turn ? signed_lower : signed_upper;
    assign scan_start  = lower_turn ? start_lower : start_upper;
    assign plus_next   = 10'(scan_start) + $signed({2'b00, offset});
    assign minus_next  = 10'(scan_start) - $signed({2'b00, offset});
    assign plus_after  = plus_next + 10'sd1;
    assign minus_after = minus_next - 10'sd1;
    assign up_next     = 10'(scanned) + 10'sd1;
    assign down_next   = 10'(origin) - 10'sd1;
    assign centre      = mean(edge_high, 8'(10'(scanned) + 10'sd1));

    always_comb begin
        scan_next   = scan;
        code_next   = 10'(scanned);
        offset_next = offset;
        below_next  = below;
        origin_load = 1'b0;
        edge_load   = 1'b0;
        centred     = 1'b0;
        railed      = 1'b0;

        case (scan)

            // A start code with errors is no edge, so walk to the nearest clean code.
            FIRST, WALK:
                if (clean) begin
                    origin_load = 1'b1;
                    scan_next   = UP;
                    code_next   = up_next;
                end else begin
                    scan_next = WALK;
                    if (scan == FIRST) begin
                        offset_next = 8'd1;
                        below_next  = !in_range(10'(scan_start) + 10'sd1);
                        code_next   = below_next ? 10'(scan_start) - 10'sd1 : 10'(scan_start) + 10'sd1;
                    end else if (!below && in_range(minus_next)) begin
                        below_next = 1'b1;
                        code_next  = minus_next;
                    end else if (in_range(plus_after)) begin
                        below_next  = 1'b0;
                        offset_next = offset + 8'd1;
                        code_next   = plus_after;
                    end else begin
                        below_next  = 1'b1;
                        offset_next = offset + 8'd1;
                        code_next   = minus_after;
                    end
                end

            UP:
                if (!clean) begin
                    edge_load = 1'b1;
                    scan_next = DOWN;
                    code_next = down_next;
                end else
                    code_next = up_next;

            DOWN:
                if (!clean)
                    centred = 1'b1;
                else
                    code_next = 10'(scanned) - 10'sd1;

            default: scan_next = FIRST;
        endcase

        // once a side passes its rail it stays past it
        railed = !centred && !in_range(code_next);
    end

    // -----------------------------------------------------------------------
    // Sequencer
    // -----------------------------------------------------------------------

    logic timed_out;
    logic measured;

    assign timed_out = (state == BRACKET && phase_words >= 20'(BRACKET_TIMEOUT))
                    || (state == CENTRE  && phase_words >= 20'(CENTRE_TIMEOUT));

    // A window finishing the word after a start belongs to the window that
    // the start cut short.
    assign measured = finished && waiting && !measure;

    // The trim starts on the edge that leaves IDLE, the same edge that clears
    // its flags, so a pulse from an earlier trim never reaches TRIM.
    assign trim_start = state == IDLE && !manual && !start;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state           <= IDLE;
            scan            <= FIRST;
            waiting         <= 1'b0;
            phase_words     <= '0;
            side            <= 1'b0;
            step            <= '0;
            negative_upper  <= 1'b0;
            negative_lower  <= 1'b0;
            magnitude_upper <= '0;
            magnitude_lower <= '0;
            high_upper      <= '0;
            high_lower      <= '0;
            start_upper     <= '0;
            start_lower     <= '0;
            lower_turn      <= 1'b0;
            origin          <= '0;
            edge_high       <= '0;
            offset          <= '0;
            below           <= 1'b0;
            measure         <= 1'b0;
            window          <= 16'(MONITOR_WORDS);
            code_upper      <= '0;
            code_lower      <= '0;
            busy            <= 1'b1;
            done            <= 1'b0;
            fail            <= 1'b0;
            rail_upper      <= 1'b0;
            rail_lower      <= 1'b0;
            timeout_bracket <= 1'b0;
            timeout_centre  <= 1'b0;
            training_words  <= '0;
        end else begin
            measure <= 1'b0;

            if (busy && training_words != 16'hffff)
                training_words <= training_words + 16'd1;
            if (state == BRACKET || state == CENTRE)
                phase_words <= phase_words + 20'd1;

            if (manual && state != MANUAL) begin
                state   <= MANUAL;
                busy    <= 1'b0;
                waiting <= 1'b0;
            end else if (timed_out) begin
                state   <= FAILED;
                busy    <= 1'b0;
                fail    <= 1'b1;
                waiting <= 1'b0;
                if (state == BRACKET) timeout_bracket <= 1'b1;
                else                  timeout_centre  <= 1'b1;
            end else if (start && state != MANUAL) begin
                state <= IDLE;
            end else begin
                case (state)

                    // reset release and start both enter here
                    IDLE: begin
                        state           <= TRIM;
                        code_upper      <= '0;
                        code_lower      <= '0;
                        waiting         <= 1'b0;
                        busy            <= 1'b1;
                        done            <= 1'b0;
                        fail            <= 1'b0;
                        rail_upper      <= 1'b0;
                        rail_lower      <= 1'b0;
                        timeout_bracket <= 1'b0;
                        timeout_centre  <= 1'b0;
                        training_words  <= '0;
                    end

                    // the filter first, because the sub-eyes follow its band
                    TRIM:
                        if (trim_failed) begin
                            state <= FAILED;
                            fail  <= 1'b1;
                            busy  <= 1'b0;
                        end else if (trim_ended) begin
                            state       <= BRACKET;
                            phase_words <= '0;
                            side        <= 1'b0;
                            step        <= '0;
                            measure     <= 1'b1;
                            waiting     <= 1'b1;
                            window      <= 16'(BRACKET_WORDS);
                        end

                    // both comparators side by side, one step a window
                    BRACKET:
                        if (measured) begin
                            negative_upper  <= negative_upper_next;
                            negative_lower  <= negative_lower_next;
                            magnitude_upper <= magnitude_upper_next;
                            magnitude_lower <= magnitude_lower_next;

                            if (step != 3'd7) begin
                                step       <= step + 3'd1;
                                code_upper <= to_sign_magnitude(signed_code(negative_upper_next, magnitude_upper_next | bit_next));
                                code_lower <= to_sign_magnitude(signed_code(negative_lower_next, magnitude_lower_next | bit_next));
                                measure    <= 1'b1;
                            end else if (magnitude_upper_next == 7'h7f || magnitude_lower_next == 7'h7f) begin
                                rail_upper <= magnitude_upper_next == 7'h7f;
                                rail_lower <= magnitude_lower_next == 7'h7f;
                                state      <= FAILED;
                                fail       <= 1'b1;
                                busy       <= 1'b0;
                                waiting    <= 1'b0;
                            end else if (!side) begin
                                high_upper <= signed_code(negative_upper_next, magnitude_upper_next);
                                high_lower <= signed_code(negative_lower_next, magnitude_lower_next);
                                side       <= 1'b1;
                                step       <= '0;
                                code_upper <= '0;
                                code_lower <= '0;
                                measure    <= 1'b1;
                            end else begin
                                start_upper <= mean(high_upper, signed_code(negative_upper_next, magnitude_upper_next));
                                start_lower <= mean(high_lower, signed_code(negative_lower_next, magnitude_lower_next));
                                code_upper  <= to_sign_magnitude(mean(high_upper, signed_code(negative_upper_next, magnitude_upper_next)));
                                code_lower  <= to_sign_magnitude(mean(high_lower, signed_code(negative_lower_next, magnitude_lower_next)));
                                state       <= CENTRE;
                                scan        <= FIRST;
                                lower_turn  <= 1'b0;
                                phase_words <= '0;
                                window      <= 16'(CENTRE_WORDS);
                                measure     <= 1'b1;
                            end
                        end

                    // one threshold at a time, the other held at its code
                    CENTRE:
                        if (measured) begin
                            if (railed) begin
                                if (lower_turn) rail_lower <= 1'b1;
                                else            rail_upper <= 1'b1;
                                state   <= FAILED;
                                fail    <= 1'b1;
                                busy    <= 1'b0;
                                waiting <= 1'b0;
                            end else if (centred && lower_turn) begin
                                code_lower <= to_sign_magnitude(centre);
                                state      <= DONE;
                                done       <= 1'b1;
                                busy       <= 1'b0;
                                waiting    <= 1'b0;
                            end else if (centred) begin
                                code_upper  <= to_sign_magnitude(centre);
                                lower_turn  <= 1'b1;
                                scan        <= FIRST;
                                phase_words <= '0;
                                measure     <= 1'b1;
                            end else begin
                                scan    <= scan_next;
                                offset  <= offset_next;
                                below   <= below_next;
                                measure <= 1'b1;
                                if (origin_load) origin    <= scanned;
                                if (edge_load)   edge_high <= 8'(10'(scanned) - 10'sd1);
                                if (lower_turn)  code_lower <= to_sign_magnitude(8'(code_next));
                                else             code_upper <= to_sign_magnitude(8'(code_next));
                            end
                        end

                    // free-running windows, so the registers read the counts at the final codes
                    DONE, FAILED:
                        if (measured || !waiting) begin
                            window  <= 16'(MONITOR_WORDS);
                            measure <= 1'b1;
                            waiting <= 1'b1;
                        end

                    MANUAL:
                        if (!manual)
                            state <= IDLE;
                        else if (code_upper != manual_code_upper || code_lower != manual_code_lower || measured || !waiting) begin
                            code_upper <= manual_code_upper;
                            code_lower <= manual_code_lower;
                            window     <= 16'(MONITOR_WORDS);
                            measure    <= 1'b1;
                            waiting    <= 1'b1;
                        end

                    default: state <= IDLE;
                endcase
            end
        end

endmodule
