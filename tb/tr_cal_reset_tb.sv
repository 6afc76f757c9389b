// Reset test of the trim search: no output may be unknown once reset has been asserted.
`timescale 1ns/1ps
module tr_cal_reset_run #(
    parameter string NAME         = "",
    parameter int    CLOCK_NS     = 2000,  // clock leaves x for 0 here, first rising edge 500 ns later
    parameter int    RESET_NS     = 20,    // first assertion of rst_n, unknown before
    parameter int    RELEASE_NS   = 0,     // release before the clock starts (0: after three clock edges)
    parameter int    MID_EDGE     = 40,    // clock edge after release at which the search is reset again
    parameter int    MID_DELAY_NS = 300    // from that edge
);
    localparam int W         = 26;
    localparam int SLOT      = 5;
    localparam int BITS      = 6;
    localparam int DONE_EDGE = W + BITS * SLOT + 1;

    logic       clk, rst_n, cmp;  // unknown from time 0
    logic [5:0] code;
    logic       half, cmp_clk, done;
    logic [7:0] lfsr = 8'hb5;
    bit         armed = 1'b0;     // reset has been asserted
    bit         finished = 1'b0;
    int         unknown_seen = 0;
    int         wrong = 0;

    tr_cal dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp),
        .code(code), .half(half), .cmp_clk(cmp_clk), .done(done)
    );

    // CLOCK
    initial begin
        #(CLOCK_NS) clk = 1'b0;
        forever #500 clk = ~clk;
    end

    // COMPARATOR STAND-IN
    // Decisions from a fixed LFSR, unknown until the first strobe and again after every reset assertion.
    always @(posedge cmp_clk) begin
        cmp  <= #100 lfsr[0];
        lfsr <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
    end

    // UNKNOWN BITS AND RESET VALUES
    function automatic int unknown_count(logic [8:0] bits);
        int count = 0;
        foreach (bits[i]) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic sample(string where);
        int count = unknown_count({code, half, cmp_clk, done});

        unknown_seen += count;
        if (count > 0)
            $display("UNKNOWN %s: %s at %0t ns: code %b half %b cmp_clk %b done %b", NAME, where, $realtime,
                     code, half, cmp_clk, done);
        else if (rst_n === 1'b0 && (code != 6'd32 || half || cmp_clk || done)) begin
            wrong++;
            $display("FAIL %s: %s at %0t ns under reset: code %0d half %b cmp_clk %b done %b", NAME, where,
                     $realtime, code, half, cmp_clk, done);
        end
    endtask

    // Samples every 100 ns, 50 ns clear of the clock edges, and at every change of an output
    initial begin
        #50;
        forever begin
            if (armed) sample("sample");
            #100;
        end
    end

    always @(code or half or cmp_clk or done)
        if (armed) sample("change");

    // SEARCH TO DONE
    task search(string label);
        int edges;

        edges = 0;
        while (done !== 1'b1 && edges < DONE_EDGE + 5) begin
            @(posedge clk);
            #1 edges++;
        end
        if (edges != DONE_EDGE) begin
            wrong++;
            $display("FAIL %s: %s: done after %0d clock edges, expected %0d", NAME, label, edges, DONE_EDGE);
        end
        repeat (3) @(posedge clk);
    endtask

    task restart();
        @(negedge clk);
        #200 rst_n = 1'b0;
        cmp = 1'bx;
        @(negedge clk) rst_n = 1'b1;
    endtask

    // SEQUENCE
    initial begin
        #(RESET_NS) rst_n = 1'b0;
        armed = 1'b1;
        if (RELEASE_NS > 0) begin
            #(RELEASE_NS - RESET_NS) rst_n = 1'b1;
        end else begin
            wait (clk === 1'b0);
            repeat (3) @(posedge clk);
            @(negedge clk) rst_n = 1'b1;
        end
        search("first search");

        // Reset in the middle of a search
        restart();
        repeat (MID_EDGE) @(posedge clk);
        #(MID_DELAY_NS) rst_n = 1'b0;
        cmp = 1'bx;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        search("search after a reset in the middle of one");

        // Reset after done
        restart();
        search("search after a reset once done");
        finished = 1'b1;
    end
endmodule

module tr_cal_reset_tb;
    localparam int W = 26;

    // Reset held over the start of the clock, and cleared in the strobe cycle of the third slot
    tr_cal_reset_run #(.NAME("reset before the clock"), .CLOCK_NS(2000), .RESET_NS(20),
                       .MID_EDGE(W + 14), .MID_DELAY_NS(300)) before_clock ();

    // Reset pulse over before the clock starts
    tr_cal_reset_run #(.NAME("reset pulse before the clock"), .CLOCK_NS(2000), .RESET_NS(20),
                       .RELEASE_NS(1000), .MID_EDGE(W + 2), .MID_DELAY_NS(700)) pulse ();

    // Clock running with rst_n unknown, reset asserted between edges, and later at a clock edge
    tr_cal_reset_run #(.NAME("reset after the clock"), .CLOCK_NS(100), .RESET_NS(3300),
                       .MID_EDGE(W + 7), .MID_DELAY_NS(0)) after_clock ();

    initial begin
        wait (before_clock.finished && pulse.finished && after_clock.finished);
        $display("RESULT reset_x %0d reset_failures %0d",
                 before_clock.unknown_seen + pulse.unknown_seen + after_clock.unknown_seen,
                 before_clock.wrong + pulse.wrong + after_clock.wrong);
        $finish;
    end
endmodule
