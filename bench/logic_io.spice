* logic_io: the search logic tr_cal (rtl/tr_cal.sv, compiled by Icarus to build/tr_cal.vvp) in a whole-circuit
* deck, through ngspice's d_cosim, with its bridges and the kit buffers that drive the analog nodes.
*
* Ports: vdd vss clk rst_n cmp d0 d1 d2 d3 d4 d5 dh cmp_clk done
*   vdd, vss = the IP's supply nodes (behind the bench's source impedance): they power the output buffers.
*   clk      = bench clock node (1 MHz pulse, 1 ns edges);  rst_n = bench reset node (a step, low = reset);
*   cmp      = the comparator's buffered output (analog node of the top level).
*   d0..d5, dh, cmp_clk, done = analog nodes driven by one kit sg13g2_buf_1 each (the DAC bits, its half
*   cell, the comparator strobe, the done flag), each with a 5 fF wire load (cparasitic).
* Needs: the global parameter vdd (the supply's nominal level, written by signoff), the kit stdcell netlist
* (sg13g2_buf_1) and the model line io_cal below, which the deck itself must hold (see the model's comment).
*
* d_cosim maps vector bits to the module's ports in declaration order, inputs (clk rst_n cmp) and outputs
* (code[5:0] MSB first, half, cmp_clk, done) as one input and one output vector.
.subckt tr_logic_io vdd vss clk rst_n cmp d0 d1 d2 d3 d4 d5 dh cmp_clk done

* Analog to logic: one threshold at mid-supply, so a 1 ns edge never passes through an unknown state.
abr_in [clk rst_n cmp] [lclk lrst lcmp] io_adc
.model io_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* The search logic in Icarus.
acal [lclk lrst lcmp] [lq5 lq4 lq3 lq2 lq1 lq0 lqh lqck lqd] io_cal

* Logic to analog: 1 ns edges between 0 and the nominal supply, then the kit buffers on the IP's supply.
abr_out [lq5 lq4 lq3 lq2 lq1 lq0 lqh lqck lqd] [q5 q4 q3 q2 q1 q0 qh qck qd] io_dac
.model io_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n
Xb5 d5 q5 vdd vss sg13g2_buf_1           ; bit 5 (32 ILSB)
Xb4 d4 q4 vdd vss sg13g2_buf_1           ; bit 4
Xb3 d3 q3 vdd vss sg13g2_buf_1           ; bit 3
Xb2 d2 q2 vdd vss sg13g2_buf_1           ; bit 2
Xb1 d1 q1 vdd vss sg13g2_buf_1           ; bit 1
Xb0 d0 q0 vdd vss sg13g2_buf_1           ; bit 0
Xbh dh qh vdd vss sg13g2_buf_1           ; half-LSB cell
Xbc cmp_clk qck vdd vss sg13g2_buf_1     ; comparator strobe
Xbd done qd vdd vss sg13g2_buf_1         ; done flag
Xw5 d5 vss cparasitic c=5f               ; wire from the logic to the DAC
Xw4 d4 vss cparasitic c=5f
Xw3 d3 vss cparasitic c=5f
Xw2 d2 vss cparasitic c=5f
Xw1 d1 vss cparasitic c=5f
Xw0 d0 vss cparasitic c=5f
Xwh dh vss cparasitic c=5f
Xwc cmp_clk vss cparasitic c=5f          ; wire from the logic to the comparator
Xwd done vss cparasitic c=5f
.ends tr_logic_io

* The compiled logic: $ROOT is the project's root in a deck run by signoff.
.model io_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/tr_cal.vvp"]
