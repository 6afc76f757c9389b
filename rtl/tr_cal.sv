`timescale 1ns/1ps
// tr_cal: power-up SAR search of the trim DAC code that nulls the transresistor's dark level against vref.
//
// After rst_n rises: hold code 32 (the DAC's rest state) for W cycles, then decide the six bits MSB first,
// one slot of SLOT cycles per bit. At a slot's start the trial bit is set (bit 5's trial is code 32 itself);
// SLOT-1 cycles let the dark level settle; cmp_clk is high for the slot's last cycle (the comparator decides
// on its rising edge); the clk edge that ends that cycle samples cmp. cmp = 1 means vout > vref: the dark
// level is too high, and since it rises with the code, the trial bit is cleared. After bit 0, half = 1 (the
// half-LSB cell centres the residue), and done = 1 one cycle later. The code then holds until reset;
// cmp_clk stays low. All outputs are registered. Cycles from rst_n to done: W + 6*SLOT + 1.
module tr_cal #(
    parameter int W    = 20,  // hold at code 32: bias up, core settled, one 10 us raw-offset window
    parameter int SLOT = 5    // cycles per bit: SLOT-1 to settle, 1 with cmp_clk high (SLOT >= 2, W >= 1)
) (
    input  logic       clk,
    input  logic       rst_n,    // asynchronous, active low
    input  logic       cmp,      // 1: vout > vref at the last cmp_clk rising edge
    output logic [5:0] code,     // trim DAC bits d5..d0
    output logic       half,     // half-LSB cell
    output logic       cmp_clk,  // comparator strobe
    output logic       done      // search finished; code and half hold
);
    typedef enum logic [1:0] {HOLD, SEARCH, HALF, DONE} state_t;

    localparam int CW = (W > SLOT) ? $clog2(W + 1) : $clog2(SLOT + 1);

    state_t        state;
    logic [CW-1:0] cnt;   // cycle within the hold or the slot
    logic [2:0]    bit_i; // bit under trial

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= HOLD;
            cnt     <= '0;
            bit_i   <= 3'd5;
            code    <= 6'd32;
            half    <= 1'b0;
            cmp_clk <= 1'b0;
            done    <= 1'b0;
        end else begin
            case (state)
                HOLD: begin
                    if (cnt == CW'(W - 1)) begin
                        state <= SEARCH;     // first slot: trial bit 5, already set in code 32
                        cnt   <= '0;
                    end else begin
                        cnt <= cnt + 1'b1;
                    end
                end
                SEARCH: begin
                    if (cnt == CW'(SLOT - 1)) begin
                        // End of the strobe cycle: decide the bit under trial.
                        cmp_clk <= 1'b0;
                        cnt     <= '0;
                        if (cmp) code[bit_i] <= 1'b0;
                        if (bit_i == 3'd0) begin
                            state <= HALF;
                            half  <= 1'b1;
                        end else begin
                            bit_i <= bit_i - 1'b1;
                            code[bit_i - 1'b1] <= 1'b1;  // next slot's trial bit
                        end
                    end else begin
                        cnt     <= cnt + 1'b1;
                        cmp_clk <= (cnt == CW'(SLOT - 2)); // high for the slot's last cycle
                    end
                end
                HALF: begin
                    state <= DONE;
                    done  <= 1'b1;
                end
                default: ;  // DONE: hold
            endcase
        end
    end
endmodule
