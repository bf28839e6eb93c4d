// ===========================================================================
// filter_trim.sv           Ladder bank code from the RC replica
// ===========================================================================

module filter_trim #(
    parameter int CHARGE_WORDS    = 2,
    parameter int DISCHARGE_WORDS = 2,
    parameter int TIMEOUT         = 256
) (
    input  logic       clk,
    input  logic       rst_n,

    // sequencer
    input  logic       start,
    output logic       ended,
    output logic       failed,

    // manual code
    input  logic       manual,
    input  logic [4:0] manual_code,

    // replica
    input  logic       filter_high,
    output logic       filter_run,
    output logic [4:0] filter_code,

    // status
    output logic       rail,
    output logic       timeout
);

    // filter_run stays high through the edge that reads the decision, so the
    // replica is never discharged while the comparator resolves. The strobe
    // of that edge sees one word more of charge, so the next charge waits at
    // least two low words, and the read before it comes from a strobe with
    // the replica low for a whole word, whatever DISCHARGE_WORDS is.
    localparam int LOW_WORDS = DISCHARGE_WORDS > 2 ? DISCHARGE_WORDS : 2;
    localparam int HELD_MAX  = (LOW_WORDS > CHARGE_WORDS ? LOW_WORDS : CHARGE_WORDS) + 1;

    typedef enum logic [2:0] {IDLE, LOAD, DISCHARGE, CHARGE, DECIDE, NEXT} state_t;

    state_t      state;
    logic [4:0]  search;
    logic [4:0]  search_next;
    logic [4:0]  trial_bit;
    logic [7:0]  held;
    logic [15:0] phase_words;
    logic        run_next;
    logic        decided;
    logic [4:0]  kept;

    // -----------------------------------------------------------------------
    // Words filter_run has held its level, counted at each edge
    // -----------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                      held <= '0;
        else if (run_next != filter_run) held <= 8'd1;
        else if (held != 8'(HELD_MAX))   held <= held + 8'd1;

    // -----------------------------------------------------------------------
    // Successive approximation, MSB first
    // -----------------------------------------------------------------------

    assign kept = decided ? search : search & ~trial_bit;

    // next trial, or the result after the last
    always_comb begin
        search_next = search;
        if (!start && !(state != IDLE && (manual || phase_words == 16'(TIMEOUT))))
            case (state)
                LOAD:    search_next = 5'b10000;
                NEXT:    search_next = trial_bit == 5'b00001 ? kept : kept | (trial_bit >> 1);
                default: ;
            endcase
    end

    // -----------------------------------------------------------------------
    // Bank code
    // -----------------------------------------------------------------------
    // The pins come straight from a register loaded with the next search
    // code, so a trial's code reaches the bank on the edge that sets it and
    // without a glitch. A manual code follows its write one word later.

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) filter_code <= 5'b10000;
        else        filter_code <= manual ? manual_code : search_next;

    always_comb begin
        run_next = filter_run;
        if (start || state == IDLE || state == LOAD || state == DECIDE || state == NEXT)
            run_next = 1'b0;
        else if (manual || phase_words == 16'(TIMEOUT))
            run_next = 1'b0;
        else if (state == DISCHARGE)
            run_next = held >= 8'(LOW_WORDS) && !filter_high;
        else if (state == CHARGE)
            run_next = 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            search      <= 5'b10000;
            trial_bit   <= 5'b10000;
            phase_words <= '0;
            filter_run  <= 1'b0;
            ended       <= 1'b0;
            failed      <= 1'b0;
            rail        <= 1'b0;
            timeout     <= 1'b0;
            decided     <= 1'b0;
        end else begin
            filter_run <= run_next;
            search     <= search_next;
            ended      <= 1'b0;
            failed     <= 1'b0;

            if (state != IDLE && phase_words != 16'hffff)
                phase_words <= phase_words + 16'd1;

            if (start) begin
                phase_words <= 16'd1;
                rail        <= 1'b0;
                timeout     <= 1'b0;
                if (manual) begin
                    state <= IDLE;
                    ended <= 1'b1;
                end else
                    state <= LOAD;
            end else if (state != IDLE && manual) begin
                state <= IDLE;
                ended <= 1'b1;
            end else if (state != IDLE && phase_words == 16'(TIMEOUT)) begin
                state   <= IDLE;
                timeout <= 1'b1;
                failed  <= 1'b1;
            end else
                case (state)
                    IDLE: ;

                    // filter_run is low here, so the bank may switch
                    LOAD: begin
                        trial_bit <= 5'b10000;
                        state     <= DISCHARGE;
                    end

                    DISCHARGE:
                        if (run_next) state <= CHARGE;

                    CHARGE:
                        if (held == 8'(CHARGE_WORDS)) state <= DECIDE;

                    // holds the strobe taken CHARGE_WORDS after the rise
                    DECIDE: begin
                        decided <= filter_high;
                        state   <= NEXT;
                    end

                    // the code moves a word after filter_run fell
                    NEXT:
                        if (trial_bit == 5'b00001) begin
                            rail  <= kept == 5'd0 || kept == 5'd31;
                            state <= IDLE;
                            ended <= 1'b1;
                        end else begin
                            trial_bit <= trial_bit >> 1;
                            state     <= DISCHARGE;
                        end

                    default: state <= IDLE;
                endcase
        end

endmodule
