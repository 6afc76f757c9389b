// Self-checking testbench of the trim search against the behavioural analog side.
`timescale 1ns/1ps
module tr_cal_tb;
    localparam int W         = 26;                // hold cycles at code 32
    localparam int SLOT      = 5;                 // cycles per bit
    localparam int BITS      = 6;
    localparam int HALF_EDGE = W + BITS * SLOT;   // clock edges from reset release to half
    localparam int DONE_EDGE = HALF_EDGE + 1;
    localparam int TAIL      = 4;                 // cycles checked after done
    localparam int VREF_UV   = 145500;

    // DEVICE AND ANALOG SIDE
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    wire        cmp;
    logic [5:0] code;
    logic       half, cmp_clk, done;
    int         dark_uv, lsb_uv, offset_uv;
    int         vref_uv = VREF_UV;

    tr_cal dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp),
        .code(code), .half(half), .cmp_clk(cmp_clk), .done(done)
    );

    tr_cal_analog analog (
        .code(code), .half(half), .cmp_clk(cmp_clk),
        .dark_uv(dark_uv), .lsb_uv(lsb_uv), .vref_uv(vref_uv), .offset_uv(offset_uv),
        .cmp(cmp)
    );

    always #500 clk = ~clk;  // 1 MHz

    // CASE STATE
    int      trial [BITS];    // code under trial in each slot
    int      expected;        // final code
    string   problem;         // first fault seen in the case
    bit      checking = 1'b0;
    realtime edge_time;
    int      strobes;
    int      failures = 0;
    int      cases = 0;
    bit      seen [64];       // target codes checked
    int      done_edge;       // edges from release to done
    int      done_first = 0;  // earliest and latest over the cases
    int      done_last = 0;
    logic    cmp_toggle;

    function automatic int level_uv(int c, bit h);
        return dark_uv + lsb_uv * c + (h ? lsb_uv / 2 : 0);
    endfunction

    function automatic bit unknown_bits(logic [8:0] bits);
        return $isunknown(bits);  // Icarus 13 misreads $isunknown of a concatenation, so it takes a vector
    endfunction

    task automatic note(string text);
        if (problem == "") problem = text;
    endtask

    // OUTPUT TIMING
    // Every output moves only with a rising clock edge, and exactly one strobe comes in each slot.
    always @(posedge clk) edge_time = $realtime;

    always @(code or half or cmp_clk or done)
        if (checking && $realtime != edge_time)
            note($sformatf("outputs moved at %0t ns, off a clock edge", $realtime));

    always @(posedge cmp_clk) if (checking) strobes++;

    // EXPECTED ANSWER
    // The right code is the largest whose settled level plus the comparator's offset is not above vref (a tie
    // reads low and keeps the bit), or 0 when every level is above. The trial codes follow the same decisions.
    task automatic expect_answer();
        automatic int prefix = 0;

        expected = 0;
        for (int c = 0; c < 64; c++)
            if (level_uv(c, 0) + offset_uv <= VREF_UV) expected = c;

        for (int k = 0; k < BITS; k++) begin
            trial[k] = prefix | (1 << (BITS - 1 - k));
            if (!(level_uv(trial[k], 0) + offset_uv > VREF_UV)) prefix = trial[k];
        end
        if (prefix != expected)
            $fatal(1, "reference search ends on %0d, the ideal answer is %0d", prefix, expected);
    endtask

    // OUTPUTS AFTER EDGE n
    // Static, because Icarus spends more on an automatic task's frame than on the checks in it.
    int   slot;
    logic want_strobe, want_half, want_done;
    int   want_code;

    task check_edge(int n);
        slot        = (n < W) ? 0 : (n - W) / SLOT;
        want_strobe = (n >= W) && ((n - W) % SLOT == SLOT - 1) && (slot < BITS);
        want_code   = (n >= HALF_EDGE) ? expected : trial[slot];
        want_half   = (n >= HALF_EDGE);
        want_done   = (n >= DONE_EDGE);

        if (unknown_bits({code, half, cmp_clk, done}))
            note($sformatf("unknown output after edge %0d: code %b half %b cmp_clk %b done %b",
                           n, code, half, cmp_clk, done));
        else if (code != want_code)
            note($sformatf("code %0d after edge %0d, expected %0d", code, n, want_code));
        else if (half != want_half)
            note($sformatf("half %b after edge %0d, expected %b", half, n, want_half));
        else if (cmp_clk != want_strobe)
            note($sformatf("cmp_clk %b after edge %0d, expected %b", cmp_clk, n, want_strobe));
        else if (done != want_done)
            note($sformatf("done %b after edge %0d, expected %b", done, n, want_done));

        if (done === 1'b1 && done_edge < 0) done_edge = n;
    endtask

    // ONE SEARCH
    task automatic run_case(int lsb, int offset, int dark);
        automatic int  trip = VREF_UV - offset;
        automatic bit  low_end = trip < dark;
        automatic bit  high_end = trip >= dark + 64 * lsb;
        automatic real position = real'(trip - dark) / lsb;
        automatic int  residue;

        lsb_uv    = lsb;
        offset_uv = offset;
        dark_uv   = dark;
        expect_answer();

        // Assert reset between edges and release it half a cycle before an edge.
        @(negedge clk);
        #100 rst_n = 1'b0;
        analog.power_up();
        repeat (2) @(negedge clk);
        rst_n     = 1'b1;
        problem   = "";
        strobes   = 0;
        done_edge = -1;
        checking  = 1'b1;
        check_edge(0);

        for (int n = 1; n <= DONE_EDGE + TAIL; n++) begin
            @(posedge clk);
            #1;
            check_edge(n);
            // The comparator is not strobed after done, so toggle cmp to show that the result holds.
            cmp_toggle = n[0];
            if (n == DONE_EDGE) force cmp = cmp_toggle;
        end
        release cmp;
        checking = 1'b0;

        // Result and residue against the comparator's trip point
        if (unknown_bits({code, half}))
            note("unknown result");
        else begin
            residue = level_uv(code, half) - trip;
            if (code != expected || half != 1'b1)
                note($sformatf("ended on code %0d half %b, expected %0d half 1", code, half, expected));
            else if (!low_end && !high_end && !(residue > -lsb / 2 && residue <= lsb / 2))
                note($sformatf("residue %0d uV outside half an LSB", residue));
            else if (low_end && !(residue > lsb / 2))
                note($sformatf("residue %0d uV below the end of the range", residue));
            else if (high_end && !(residue <= -lsb / 2))
                note($sformatf("residue %0d uV above the end of the range", residue));
        end
        if (strobes != BITS) note($sformatf("%0d strobes, expected %0d", strobes, BITS));
        if (done_edge != DONE_EDGE) note($sformatf("done after %0d edges, expected %0d", done_edge, DONE_EDGE));

        if (cases == 0 || done_edge < done_first) done_first = done_edge;
        if (cases == 0 || done_edge > done_last) done_last = done_edge;
        cases++;
        if (!low_end && !high_end) seen[expected] = 1'b1;
        if (problem != "") begin
            failures++;
            $display("FAIL case %0d: lsb %0d uV, offset %0d uV, dark %0d uV, trip %.4f LSB above code 0: %s",
                     cases, lsb, offset, dark, position, problem);
        end
    endtask

    // TARGETS
    // The comparator trips at vref - offset. A trip anchored case puts that point at code t plus frac, so
    // frac 0 is an exact tie. A vref anchored case puts vref there, so the offset moves the trip point across
    // the decision levels near it.
    task automatic trip_at(int lsb, int offset, int t, int frac);
        run_case(lsb, offset, VREF_UV - offset - (t * lsb + frac));
    endtask

    task automatic vref_at(int lsb, int offset, int t, int frac);
        run_case(lsb, offset, VREF_UV - (t * lsb + frac));
    endtask

    // Icarus 12 has no array literal, so the LSBs and offsets come from functions.
    function automatic int lsb_of(int i);
        case (i)
            0: return 1400;
            1: return 1934;
            default: return 2500;
        endcase
    endfunction

    function automatic int offset_of(int j);
        case (j)
            0: return -4500;
            1: return -1500;
            2: return 1500;
            default: return 4500;
        endcase
    endfunction

    int codes = 0;

    initial begin
        // No offset, 2 mV LSB: every code, ties, 1 uV either side, mid-code
        for (int t = -3; t <= 66; t++) begin
            trip_at(2000, 0, t, 0);
            trip_at(2000, 0, t, 1);
            trip_at(2000, 0, t, -1);
            trip_at(2000, 0, t, 1000);
        end

        // Offsets and LSBs: every code in each pair, the four kinds of target in turn
        for (int i = 0; i < 3; i++)
            for (int j = 0; j < 4; j++)
                for (int t = -2; t <= 65; t++)
                    case ((t + i + j + 4) % 4)
                        0: trip_at(lsb_of(i), offset_of(j), t, 0);
                        1: trip_at(lsb_of(i), offset_of(j), t, -1);
                        2: vref_at(lsb_of(i), offset_of(j), t, 0);
                        3: vref_at(lsb_of(i), offset_of(j), t, lsb_of(i) / 2);
                    endcase

        foreach (seen[c]) codes += seen[c];
        $display("RESULT failures %0d codes_checked %0d cases %0d done_edges %0d %0d", failures, codes, cases,
                 done_first, done_last);
        $finish;
    end
endmodule
