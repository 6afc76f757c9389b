comp: tr_comp alone, trip point and decision time with like sources on both pins
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/bench/reference.spice

* SIMULATOR
* The latch's own nodes hold a few fC, so a charge tolerance of 0.1 fC lets the truncation error set the
* step through the regeneration.
.option chgtol=1e-16 trtol=1

* SUPPLY
* The kit buffers hang on vdd through a 0 V probe, so the comparator's own current is known.
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Vss vss 0 0
Vbuf vdd vddb 0

* INPUT
* inp is a copy of the reference pin (1 kohm, 2 pF). Its source ramps from vref + centre - span to
* vref + centre + span over the strobes. Equal sources on both pins leave only the comparator's own asymmetry.
.param centre = 0
.param span = 40m
.param strobes = 20
Vramp vramp 0 PWL(0 {vref + centre - span} 2u {vref + centre - span} {2u + strobes*1u} {vref + centre + span})
Rinp vramp inp 1k
Xcinp inp vss cap_cmim w=36u l=36u

* STROBE
* 1 MHz, high 0.5 us, from 2 us through a kit buffer, stopped low after the last strobe.
Vclk clk_src 0 PULSE(0 {vdd} 2u 1n 1n 499n 1u {strobes})
Xbclk clk_pin clk_src vddb vss sg13g2_buf_1

* COMPARATOR AND ITS LOADS
xcmp vdd vss inp vrefp clk_pin outp outn tr_comp
Xbop outp_b outp vddb vss sg13g2_buf_1
Xbon outn_b outn vddb vss sg13g2_buf_1

.control
set num_threads=1
save v(vsup) v(inp) v(vrefp) v(clk_pin) v(outp) i(Vsup) i(Vbuf)

* coarse trip
* 4 mV a strobe over 80 mV, so a drawn asymmetry of many mV still gives a figure.
tran 10n 23u
let vh = 0.5*v(vsup)[0]
meas tran t_trip when v(outp)=$&vh rise=1 from=2.1u
let t_pre = 2u + floor((t_trip - 2u)/1u)*1u
meas tran t_edge when v(clk_pin)=$&vh rise=1 from=$&t_pre
let t_look = t_edge - 1n
meas tran v_p find v(inp) at=$&t_look
meas tran v_n find v(vrefp) at=$&t_look
let t_last = t_look - 1u
meas tran v_p0 find v(inp) at=$&t_last
meas tran v_n0 find v(vrefp) at=$&t_last
let coarse = 0.5*(v_p - v_n + v_p0 - v_n0)
set coarse = $&coarse

* fine trip
* 0.3 mV a strobe over 12 mV about the coarse trip. The trip lies between the first strobe that sets outp
* and the strobe before it. The window is three coarse steps wide, because a mismatch sample can trip a
* strobe after its bracket in the coarse ramp (sample 4 at tt did, and fell below a 4.8 mV window).
alterparam centre = $coarse
alterparam span = 6m
alterparam strobes = 40
reset
tran 10n 50u
let vh = 0.5*v(vsup)[0]
meas tran t_trip when v(outp)=$&vh rise=1 from=2.1u
let t_pre = 2u + floor((t_trip - 2u)/1u)*1u
meas tran t_edge when v(clk_pin)=$&vh rise=1 from=$&t_pre
let t_look = t_edge - 1n
meas tran v_p find v(inp) at=$&t_look
meas tran v_n find v(vrefp) at=$&t_look
let t_last = t_look - 1u
meas tran v_p0 find v(inp) at=$&t_last
meas tran v_n0 find v(vrefp) at=$&t_last
let offset_mv = 500*(v_p - v_n + v_p0 - v_n0)
let tdec_ns = 1e9*(t_trip - t_edge)

* idle
* The comparator alone, clock stopped low since 41.5 us.
meas tran i_all avg i(Vsup) from=46u to=50u
meas tran i_buf avg i(Vbuf) from=46u to=50u
let idle_ua = -1e6*(i_all + i_buf)

echo "offset_mv = $&offset_mv"
echo "tdec_ns = $&tdec_ns"
echo "idle_ua = $&idle_ua"
.endc
.end
