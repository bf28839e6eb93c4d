// ===========================================================================
// reset_tb.sv              Unknown outputs of the logic after reset
// ===========================================================================

`timescale 1ps/1ps

module reset_tb;

    localparam int HALF_PERIOD = 3200;
    localparam int RESET_WORDS = 4;
    localparam int RUN_WORDS   = 200;

    logic        clk;
    logic        rst_n;
    logic [31:0] d;
    logic        monitor_upper;
    logic        monitor_lower;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic        write;
    logic        filter_high;
    logic [7:0]  code_upper;
    logic [7:0]  code_lower;
    logic [63:0] word;
    logic        done;
    logic        fail;
    logic [15:0] rdata;
    logic        filter_run;
    logic [4:0]  filter_code;

    logic        running = 1'b0;
    int          during_reset = 0;
    int          after_release = 0;

    homshift_logic dut (.*);

    function automatic int unknown_bits();
        logic [119:0] outputs;
        int count;
        outputs = {code_upper, code_lower, word, done, fail, rdata, filter_run, filter_code};
        count = 0;
        foreach (outputs[index])
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                count++;
        return count;
    endfunction

    always begin
        wait (running);
        #HALF_PERIOD clk = 1'b1;
        #HALF_PERIOD clk = 1'b0;
    end

    // Every input is unknown until reset is asserted, the clock included.
    // From then on the lane sends a count, so the word changes every word,
    // and the replica's comparator follows one bit of it.
    initial begin
        clk           = 1'bx;
        rst_n         = 1'bx;
        d             = 'x;
        monitor_upper = 1'bx;
        monitor_lower = 1'bx;
        addr          = 'x;
        wdata         = 'x;
        write         = 1'bx;
        filter_high   = 1'bx;
        #20000;

        rst_n = 1'b0;
        #1000;
        during_reset = unknown_bits();

        d             = '0;
        monitor_upper = 1'b0;
        monitor_lower = 1'b1;
        addr          = 4'h3;
        wdata         = '0;
        write         = 1'b0;
        filter_high   = 1'b0;
        clk           = 1'b0;
        running       = 1'b1;
        repeat (RESET_WORDS) begin
            @(negedge clk);
            if (unknown_bits() > during_reset) during_reset = unknown_bits();
        end

        rst_n = 1'b1;
        repeat (RUN_WORDS) begin
            @(posedge clk);
            #1000 d = d + 32'h9e3779b9;
            addr = addr + 4'h1;
            filter_high = d[29];
            @(negedge clk);
            #1000 d = ~d;
            if (unknown_bits() > after_release) after_release = unknown_bits();
        end

        $display("unknown_during_reset = %0d", during_reset);
        $display("unknown_after_release = %0d", after_release);
        $display("unknown_outputs = %0d", during_reset > after_release ? during_reset : after_release);
        $finish;
    end

endmodule
