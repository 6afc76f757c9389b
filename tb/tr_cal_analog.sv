// Behavioural analog side of the trim search: dark level against the code, and the comparator.
`timescale 1ns/1ps
module tr_cal_analog #(
    parameter real TAU_NS    = 300.0,  // vout settling after a code step
    parameter int  DECIDE_NS = 100     // strobe edge to cmp, through the latch and the kit buffer
) (
    input  logic [5:0] code,
    input  logic       half,
    input  logic       cmp_clk,
    input  int         dark_uv,    // vout at code 0, half 0
    input  int         lsb_uv,     // even, so the half cell is a whole microvolt
    input  int         vref_uv,
    input  int         offset_uv,  // comparator input offset, added to vout
    output logic       cmp         // vout + offset > vref at the last strobe
);
    real     level_from;  // vout at the last code change, uV
    real     level_to;    // settled vout of the present code, uV
    realtime changed;
    logic    unknown;     // code or half not a logic level

    function automatic real settled(logic [5:0] c, logic h);
        return real'(dark_uv) + real'(lsb_uv) * c + (h ? real'(lsb_uv / 2) : 0.0);
    endfunction

    function automatic bit unknown_bits(logic [6:0] bits);
        return $isunknown(bits);  // Icarus 13 misreads $isunknown of a concatenation, so it takes a vector
    endfunction

    function automatic real level_now();
        return level_to + (level_from - level_to) * $exp(-($realtime - changed) / TAU_NS);
    endfunction

    // Power-up: vout rises from ground, and the latch holds no known decision.
    task automatic power_up();
        level_from = 0.0;
        level_to   = settled(code, half);
        unknown    = unknown_bits({code, half});
        changed    = $realtime;
        cmp        = 1'bx;
    endtask

    // DARK LEVEL
    always @(code or half) begin
        level_from = level_now();
        level_to   = settled(code, half);
        unknown    = unknown_bits({code, half});
        changed    = $realtime;
    end

    // COMPARATOR
    // vout is read to the nearest microvolt, so a level settled within the slot meets vref exactly at a tie.
    // A tie reads low: only vout + offset above vref is high.
    longint vout_uv;
    logic   decision;

    always @(posedge cmp_clk) begin
        vout_uv = longint'(level_now());
        if (unknown || $isunknown(cmp_clk))
            decision = 1'bx;
        else
            decision = (vout_uv + offset_uv > vref_uv);
        cmp <= #(DECIDE_NS) decision;
    end
endmodule
