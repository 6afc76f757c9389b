compos: tr_comp trip point by a binary search at the logic's strobe cadence, inp from a copy of the core's output stage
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
* 56 kohm at ss, 50 kohm at ff, the corner of 1.6-1.75 MHz matched within 5%). The control block sets ybase
* so that vout starts at vref.
xbias vdda vss vss vbp vbd ibdac tr_bias
Vybase ybase 0 0.28
Ry yset y 50k
Xcy y vss cap_cmim w=29u l=29u
Xmf vdda y vout vss sg13_lv_nmos w=30u l=8u ng=6
Xmfs vout snk vss vss sg13_lv_nmos w=8u l=40u ng=1
Xmsd snk snk vss vss sg13_lv_nmos w=8u l=40u ng=1
Xmps snk vbp vdda vdda sg13_lv_pmos w=18u l=32u ng=2
Xwo vout vss cparasitic c=10f
Xcadc vout vss cap_cmim w=36u l=36u

* STROBE
* As tr_cal strobes: 1 us high at the end of each 5 us slot, seven slots, then stopped low for the idle window.
.param tslot = 5u
Vclk clk_src 0 PULSE(0 {vdd} {tslot - 1u} 1n 1n {1u - 1n} {tslot} 7)
Xbclk clk_pin clk_src vddb vss sg13g2_buf_1

* COMPARATOR AND ITS LOADS
xcmp vdd vss vout vrefp clk_pin outp outn tr_comp
Xbop outp_b outp vddb vss sg13g2_buf_1
Xbon outn_b outn vddb vss sg13g2_buf_1
Xwop outp_b vss cparasitic c=10f

* SEARCH
* The decision is taken from the buffered output 5 ns before each strobe ends, and the gate's source then
* moves by half the last step, down after a high decision: reach/2 after the first, reach/64 after the sixth.
* The seventh decision only closes the bracket. reach at the gate is about 7.8 mV at vout.
.param reach = 10m
.model sample adc_bridge(in_low=0.4 in_high=0.6)
.model hold d_dff
.model level dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
Vtk1 tk1 0 PULSE(0 1 {1*tslot - 5n} 1n 1n 100n 1)
Vtk2 tk2 0 PULSE(0 1 {2*tslot - 5n} 1n 1n 100n 1)
Vtk3 tk3 0 PULSE(0 1 {3*tslot - 5n} 1n 1n 100n 1)
Vtk4 tk4 0 PULSE(0 1 {4*tslot - 5n} 1n 1n 100n 1)
Vtk5 tk5 0 PULSE(0 1 {5*tslot - 5n} 1n 1n 100n 1)
Vtk6 tk6 0 PULSE(0 1 {6*tslot - 5n} 1n 1n 100n 1)
Asample [outp_b tk1 tk2 tk3 tk4 tk5 tk6] [dout dk1 dk2 dk3 dk4 dk5 dk6] sample
Ahold1 dout dk1 NULL NULL dq1 NULL hold
Ahold2 dout dk2 NULL NULL dq2 NULL hold
Ahold3 dout dk3 NULL NULL dq3 NULL hold
Ahold4 dout dk4 NULL NULL dq4 NULL hold
Ahold5 dout dk5 NULL NULL dq5 NULL hold
Ahold6 dout dk6 NULL NULL dq6 NULL hold
Alevel [dq1 dq2 dq3 dq4 dq5 dq6] [q1 q2 q3 q4 q5 q6] level
Ve1 e1 0 PULSE(0 1 {1*tslot} 1n 1n 1 2)
Ve2 e2 0 PULSE(0 1 {2*tslot} 1n 1n 1 2)
Ve3 e3 0 PULSE(0 1 {3*tslot} 1n 1n 1 2)
Ve4 e4 0 PULSE(0 1 {4*tslot} 1n 1n 1 2)
Ve5 e5 0 PULSE(0 1 {5*tslot} 1n 1n 1 2)
Ve6 e6 0 PULSE(0 1 {6*tslot} 1n 1n 1 2)
Byset yset 0 V = v(ybase) + reach*(v(e1)*(1 - 2*v(q1))/2 + v(e2)*(1 - 2*v(q2))/4 + v(e3)*(1 - 2*v(q3))/8
+ + v(e4)*(1 - 2*v(q4))/16 + v(e5)*(1 - 2*v(q5))/32 + v(e6)*(1 - 2*v(q6))/64)

.control
set num_threads=1
save v(vsup) v(ybase) v(vout) v(vrefp) v(xcmp.gp) v(xcmp.gn) v(clk_pin) v(outp) v(xcmp.xp) v(xcmp.xn) i(Vsup) i(Vbuf)
+ i(Vana)

* START AT VREF
* Two Newton steps on the follower's gate, with its gain of 0.74-0.81 taken as 0.78.
op
let ylevel = v(ybase) - (v(vout) - v(vrefp))/0.78
alter vybase dc = $&ylevel
op
let ylevel = v(ybase) - (v(vout) - v(vrefp))/0.78
alter vybase dc = $&ylevel

tran 10n 40u
let inp = v(vout)
let inn = v(vrefp)
let gp = v(xcmp.gp)
let gn = v(xcmp.gn)
let clk = v(clk_pin)
let outp = v(outp)
let xp = v(xcmp.xp)
let xn = v(xcmp.xn)
let idle = -(i(Vsup) + i(Vbuf) + i(Vana))
write compos.raw v(vsup) inp inn gp gn clk outp xp xn idle
.endc
.end
