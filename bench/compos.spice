compos: tr_comp trip point, kick at the decision and idle current, inp from a copy of the core's output stage
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/bench/reference.spice

* SIMULATOR
* The latch's own nodes hold a few fC, below the default charge tolerance of 10 fC, so its truncation error
* never limited the step: the step stayed at its 2 ns limit into the regeneration, a Newton iterate overflowed
* to NaN there and the run stopped with 'timestep too small'. Hence 0.1 fC and the true truncation error.
.option chgtol=1e-16 trtol=1

* SUPPLY
* The kit buffers and the output stage hang on vdd through 0 V probes, so the comparator's own current is known.
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Vss vss 0 0
Vbuf vdd vddb 0
Vana vdd vdda 0

* OUTPUT STAGE
* A copy of the core's follower and its sink on a private diode line. Its gate is fed like the core's y node:
* 50 kohm from the loop with 1.3 pF beside the follower's own gate (AC run of the core at tt, dark, code 32;
* 56 kohm at ss, 50 kohm at ff, the corner of 1.6-1.75 MHz matched within 5%). The control block sets the gate
* level so that vout crosses vref in the middle of the ramp.
xbias vdda vss vss vbp vbd ibdac tr_bias
Vybase ybase 0 0.28
Vyramp yset ybase PWL(0 -8m 2u -8m 38u 8m)
Ry yset y 50k
Xcy y vss cap_cmim w=29u l=29u
Xmf vdda y vout vss sg13_lv_nmos w=30u l=8u ng=6
Xmfs vout snk vss vss sg13_lv_nmos w=8u l=40u ng=1
Xmsd snk snk vss vss sg13_lv_nmos w=8u l=40u ng=1
Xmps snk vbp vdda vdda sg13_lv_pmos w=18u l=32u ng=2
Xwo vout vss cparasitic c=10f
Xcadc vout vss cap_cmim w=36u l=36u

* STROBE
* 1 MHz, high 0.5 us, from a kit buffer; 36 decisions from 2 us, then stopped low for the idle window.
Vclk clk_src 0 PULSE(0 {vdd} 2u 1n 1n 499n 1u 36)
Xbclk clk_pin clk_src vddb vss sg13g2_buf_1

* COMPARATOR AND ITS LOADS
xcmp vdd vss vout vrefp clk_pin outp outn tr_comp
Xbop outp_b outp vddb vss sg13g2_buf_1
Xbon outn_b outn vddb vss sg13g2_buf_1
Xwop outp_b vss cparasitic c=10f

.control
set num_threads=1
save v(vsup) v(ybase) v(vout) v(xcmp.gp) v(xcmp.gn) v(vrefp) v(clk_pin) v(outp) v(outn) v(xcmp.xp) v(xcmp.xn) i(Vsup) i(Vbuf) i(Vana)

* follower level
* The ramp starts 8 mV low at the gate, about 6.2 mV at vout (follower gain 0.74-0.81): two Newton steps.
op
let ylevel = v(ybase) - (v(vout) - v(vrefp) + 6.2m)/0.78
alter vybase dc = $&ylevel
op
let ylevel = v(ybase) - (v(vout) - v(vrefp) + 6.2m)/0.78
alter vybase dc = $&ylevel

tran 10n 44u
let vh = 0.5*v(vsup)[0]

* trip strobe
* The first strobe that sets outp, and the edge that started it; the trip lies between it and the strobe before.
meas tran t_trip when v(outp)=$&vh rise=1 from=2.1u
let t_pre = 2u + floor((t_trip - 2u)/1u)*1u
meas tran t_edge when v(clk_pin)=$&vh rise=1 from=$&t_pre
let t_look = t_edge - 1n
meas tran v_p find v(vout) at=$&t_look
meas tran v_n find v(vrefp) at=$&t_look
let t_last = t_look - 1u
meas tran v_p0 find v(vout) at=$&t_last
meas tran v_n0 find v(vrefp) at=$&t_last
let offset_mv = 500*(v_p - v_n + v_p0 - v_n0)
let tdec_ns = 1e9*(t_trip - t_edge)

* kick at the decision
* The decision is taken where the StrongARM outputs part by a tenth of the supply.
let xsplit = abs(v(xcmp.xp) - v(xcmp.xn))
let vsplit = 0.1*v(vsup)[0]
meas tran t_dec when xsplit=$&vsplit rise=1 from=$&t_edge
meas tran v_pd find v(vout) at=$&t_dec
meas tran v_nd find v(vrefp) at=$&t_dec
let kick_inp_mv = 1000*(v_pd - v_p)
let kick_inn_mv = 1000*(v_nd - v_n)
let kick_pins_mv = abs(kick_inp_mv - kick_inn_mv)

* kick at the pair
* The gates behind the input isolation, against their own levels just before the strobe.
meas tran g_p find v(xcmp.gp) at=$&t_look
meas tran g_n find v(xcmp.gn) at=$&t_look
meas tran g_pd find v(xcmp.gp) at=$&t_dec
meas tran g_nd find v(xcmp.gn) at=$&t_dec
let kick_diff_mv = 1000*abs(g_pd - g_p - g_nd + g_n)

* output level
* The winning StrongARM node just before the reset edge, against the output inverters' threshold.
let t_high = t_edge + 480n
meas tran x_p find v(xcmp.xp) at=$&t_high
meas tran x_n find v(xcmp.xn) at=$&t_high
let xwin_v = max(x_p, x_n)

* idle
* The comparator alone, clock stopped low since 38 us.
meas tran i_all avg i(Vsup) from=40u to=44u
meas tran i_buf avg i(Vbuf) from=40u to=44u
meas tran i_ana avg i(Vana) from=40u to=44u
let idle_ua = -1e6*(i_all + i_buf + i_ana)

echo "offset_mv = $&offset_mv"
echo "tdec_ns = $&tdec_ns"
echo "kick_inp_mv = $&kick_inp_mv"
echo "kick_inn_mv = $&kick_inn_mv"
echo "kick_pins_mv = $&kick_pins_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "idle_ua = $&idle_ua"
echo "xwin_v = $&xwin_v"
.endc
.end
