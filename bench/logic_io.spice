* d_cosim maps the module's ports to vector bits in declaration order: clk rst_n cmp in, then code[5:0] MSB
* first, half, cmp_clk and done out. Keep the bridges in that order.
.subckt tr_logic_io vdd vss clk rst_n cmp d0 d1 d2 d3 d4 d5 dh cmp_clk done

* ANALOG TO LOGIC
* One threshold at mid-supply, so a 1 ns edge never passes through an unknown state.
abr_in [clk rst_n cmp] [lclk lrst lcmp] io_adc
.model io_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* SEARCH LOGIC
acal [lclk lrst lcmp] [lq5 lq4 lq3 lq2 lq1 lq0 lqh lqck lqd] io_cal

* LOGIC TO ANALOG
* 1 ns edges between 0 and the nominal supply, then the kit buffers on the IP's supply.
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

* WIRE LOADS
Xw5 d5 vss cparasitic c=5f               ; logic to DAC
Xw4 d4 vss cparasitic c=5f
Xw3 d3 vss cparasitic c=5f
Xw2 d2 vss cparasitic c=5f
Xw1 d1 vss cparasitic c=5f
Xw0 d0 vss cparasitic c=5f
Xwh dh vss cparasitic c=5f
Xwc cmp_clk vss cparasitic c=5f          ; logic to comparator
Xwd done vss cparasitic c=5f
.ends tr_logic_io

* COMPILED LOGIC
* signoff replaces $ROOT with the project's root, and build/tr_cal.vvp must be built first (make build).
.model io_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/tr_cal.vvp"]
