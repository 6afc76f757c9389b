// Power-up SAR search of the trim code that nulls the transresistor's dark level against vref.
`timescale 1ns/1ps
module tr_cal #(
    parameter int W    = 26,  // cycles at code 32 (W >= 1): bias and DAC line start, then a 10 us raw-offset window
    parameter int SLOT = 5    // cycles per bit (SLOT >= 2), all but the last to settle
) (
    input  logic       clk,
    input  logic       rst_n,    // asynchronous, active low
    input  logic       cmp,      // vout > vref
    output logic [5:0] code,     // trim DAC bits d5..d0
    output logic       half,     // half-LSB cell
    output logic       cmp_clk,  // comparator strobe
    output logic       done      // code and half hold
);
    typedef enum logic [1:0] {HOLD, SEARCH, HALF, DONE} state_t;

    localparam int CW = (W > SLOT) ? $clog2(W + 1) : $clog2(SLOT + 1);

    state_t        state;
    logic [CW-1:0] cnt;   // cycle in the hold or the slot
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
                        state <= SEARCH;     // bit 5 is already set in code 32
                        cnt   <= '0;
                    end else begin
                        cnt <= cnt + 1'b1;
                    end
                end
                SEARCH: begin
                    if (cnt == CW'(SLOT - 1)) begin
                        // The edge that ends the strobe cycle samples cmp. The dark level rises with the code,
                        // so a high cmp clears the trial bit.
                        cmp_clk <= 1'b0;
                        cnt     <= '0;
                        if (cmp) code[bit_i] <= 1'b0;
                        if (bit_i == 3'd0) begin
                            state <= HALF;
                            half  <= 1'b1;       // centre the residue
                        end else begin
                            bit_i <= bit_i - 1'b1;
                            code[bit_i - 1'b1] <= 1'b1;  // next slot's trial bit
                        end
                    end else begin
                        cnt     <= cnt + 1'b1;
                        cmp_clk <= (cnt == CW'(SLOT - 2)); // strobe in the slot's last cycle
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
