compos: tr_comp offset, idle current and kickback, slow input ramp against vref
* The comparator alone, fed as in the front end: inn from the reference (0.2 V) and inp from a slow ramp, each
* through 1 kohm with a 2 pF cap_cmim at the pin; the strobe through a kit sg13g2_buf_1, each output loaded by one.
* Strobe: 1 MHz, high 0.5 us, 1 ns edges; rising edges at 2 us + k us, 120 decisions, then stopped low.
* Ramp: inp from vref - 6 mV to vref + 6 mV over the 120 strobes, 0.1 mV per decision (the offset resolution).
* Prints offset_mv (inp - inn at the pins, just before the strobe, midway between the last decision with outp
* low and the first with outp high), tdec_ns (strobe to outp at that least-overdrive decision), kick_mv
* (largest excursion of inn_pin from its rest value over the strobes, reset edges included), kick_dec_mv (the
* same from the strobe edge to that decision, the part that can shift one) and idle_ua (comparator supply
* current, clock stopped low, from the transient).
* Time step at most 2 ns: one mismatch sample stopped at 5 ns ("timestep too small"), read 0.35 mV at 10 ns
* and 1.35 mV at both 2 ns and 1 ns.
* The kit's stdcell netlist: signoff supplies sg13g2_buf_1 in place of this line; plain ngspice reads it.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vref=0.2 span=6m

* Supply through 10 ohm; the kit buffers hang on it through a 0 V probe so the comparator's own current is known.
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Vss vss 0 0
Vbuf vdd vddb 0

* Reference and ramp sources, each through 1 kohm with 2 pF (cap_cmim 36.5 um square) at the pin.
Vref inn_src 0 {vref}
Rref inn_src inn_pin 1k
Xcref inn_pin vss cap_cmim w=36.5u l=36.5u
Vramp inp_src 0 PWL(0 {vref-span} 2u {vref-span} 122u {vref+span})
Rramp inp_src inp_pin 1k
Xcramp inp_pin vss cap_cmim w=36.5u l=36.5u

* Strobe from a kit buffer; 120 pulses, then low for the idle window.
Vclk clk_src 0 PULSE(0 {vdd} 2u 1n 1n 499n 1u 120)
Xbclk clk_pin clk_src vddb vss sg13g2_buf_1

* Device under test and its loads: one kit buffer on each output, as in the top level.
xcmp vdd vss inp_pin inn_pin clk_pin outp outn tr_comp
Xbop outp_b outp vddb vss sg13g2_buf_1
Xbon outn_b outn vddb vss sg13g2_buf_1
Xwop outp_b vss cparasitic c=5f
Xwon outn_b vss cparasitic c=5f

.control
set num_threads=1
save v(vsup) v(inp_pin) v(inn_pin) v(clk_pin) v(outp) v(outn) i(Vsup) i(Vbuf)
tran 2n 140u
let vh = 0.5*v(vsup)[0]
* The first strobe where outp goes high, and the strobe edge that made that decision.
meas tran t_trip when v(outp)=$&vh rise=1 from=2.1u
let t_pre = 2u + floor((t_trip - 2u)/1u)*1u
meas tran t_edge when v(clk_pin)=$&vh rise=1 from=$&t_pre
let t_look = t_edge - 1n
meas tran v_p find v(inp_pin) at=$&t_look
meas tran v_n find v(inn_pin) at=$&t_look
* The trip lies between this strobe and the one before (outp low): take the middle, +-0.05 mV.
let t_last = t_look - 1u
meas tran v_p0 find v(inp_pin) at=$&t_last
meas tran v_n0 find v(inn_pin) at=$&t_last
let offset_mv = 500*(v_p - v_n + v_p0 - v_n0)
let tdec_ns = 1e9*(t_trip - t_edge)
* Kickback: excursion of the reference pin from its rest value just before the first strobe.
meas tran v_rest find v(inn_pin) at=1.9u
meas tran v_max max v(inn_pin) from=1.95u to=123u
meas tran v_min min v(inn_pin) from=1.95u to=123u
let kick_mv = 1000*max(v_max - v_rest, v_rest - v_min)
* The part that can reach a decision: from the strobe edge to the least-overdrive decision above.
meas tran v_dmax max v(inn_pin) from=$&t_edge to=$&t_trip
meas tran v_dmin min v(inn_pin) from=$&t_edge to=$&t_trip
let kick_dec_mv = 1000*max(v_dmax - v_rest, v_rest - v_dmin)
* Idle: the comparator alone (supply current less the kit buffers'), clock stopped low since 122 us.
meas tran i_all avg i(Vsup) from=130u to=140u
meas tran i_buf avg i(Vbuf) from=130u to=140u
let idle_ua = -1e6*(i_all + i_buf)
echo "offset_mv = $&offset_mv"
echo "tdec_ns = $&tdec_ns"
echo "kick_mv = $&kick_mv"
echo "kick_dec_mv = $&kick_dec_mv"
echo "idle_ua = $&idle_ua"
.endc
.end
