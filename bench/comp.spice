comp: tr_comp alone, trip point by a binary search at the logic's strobe cadence, like sources on both pins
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

* STROBE
* As tr_cal strobes: 1 us high at the end of each 5 us slot, ten slots, then stopped low for the idle window.
* The gates sit behind 39 kohm and 6 pF inside the block, so they need the logic's low phase to recover.
.param tslot = 5u
Vclk clk_src 0 PULSE(0 {vdd} {tslot - 1u} 1n 1n {1u - 1n} {tslot} 10)
Xbclk clk_pin clk_src vddb vss sg13g2_buf_1

* COMPARATOR AND ITS LOADS
xcmp vdd vss inp vrefp clk_pin outp outn tr_comp
Xbop outp_b outp vddb vss sg13g2_buf_1
Xbon outn_b outn vddb vss sg13g2_buf_1

* SEARCH
* inp is a copy of the reference pin (1 kohm, 2 pF), so equal sources on both pins leave only the comparator's
* own asymmetry. Its source starts at vref and moves after each decision by half the last step, down after a
* high decision: reach/2 after the first, reach/512 after the ninth. The tenth only closes the bracket. reach
* is wide enough for a drawn asymmetry of many mV to give a figure.
.param reach = 40m
Binp vramp 0 V = vref + reach*(v(e1)*(1 - 2*v(q1))/2 + v(e2)*(1 - 2*v(q2))/4 + v(e3)*(1 - 2*v(q3))/8
+ + v(e4)*(1 - 2*v(q4))/16 + v(e5)*(1 - 2*v(q5))/32 + v(e6)*(1 - 2*v(q6))/64 + v(e7)*(1 - 2*v(q7))/128
+ + v(e8)*(1 - 2*v(q8))/256 + v(e9)*(1 - 2*v(q9))/512)
Rinp vramp inp 1k
Xcinp inp vss cap_cmim w=36u l=36u

* DECISIONS
* Each is taken from the buffered output 5 ns before its strobe ends, and held.
.model sample adc_bridge(in_low=0.4 in_high=0.6)
.model hold d_dff
.model level dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
Vtk1 tk1 0 PULSE(0 1 {1*tslot - 5n} 1n 1n 100n 1)
Vtk2 tk2 0 PULSE(0 1 {2*tslot - 5n} 1n 1n 100n 1)
Vtk3 tk3 0 PULSE(0 1 {3*tslot - 5n} 1n 1n 100n 1)
Vtk4 tk4 0 PULSE(0 1 {4*tslot - 5n} 1n 1n 100n 1)
Vtk5 tk5 0 PULSE(0 1 {5*tslot - 5n} 1n 1n 100n 1)
Vtk6 tk6 0 PULSE(0 1 {6*tslot - 5n} 1n 1n 100n 1)
Vtk7 tk7 0 PULSE(0 1 {7*tslot - 5n} 1n 1n 100n 1)
Vtk8 tk8 0 PULSE(0 1 {8*tslot - 5n} 1n 1n 100n 1)
Vtk9 tk9 0 PULSE(0 1 {9*tslot - 5n} 1n 1n 100n 1)
Asample [outp_b tk1 tk2 tk3 tk4 tk5 tk6 tk7 tk8 tk9] [dout dk1 dk2 dk3 dk4 dk5 dk6 dk7 dk8 dk9] sample
Ahold1 dout dk1 NULL NULL dq1 NULL hold
Ahold2 dout dk2 NULL NULL dq2 NULL hold
Ahold3 dout dk3 NULL NULL dq3 NULL hold
Ahold4 dout dk4 NULL NULL dq4 NULL hold
Ahold5 dout dk5 NULL NULL dq5 NULL hold
Ahold6 dout dk6 NULL NULL dq6 NULL hold
Ahold7 dout dk7 NULL NULL dq7 NULL hold
Ahold8 dout dk8 NULL NULL dq8 NULL hold
Ahold9 dout dk9 NULL NULL dq9 NULL hold
Alevel [dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9] [q1 q2 q3 q4 q5 q6 q7 q8 q9] level
Ve1 e1 0 PULSE(0 1 {1*tslot} 1n 1n 1 2)
Ve2 e2 0 PULSE(0 1 {2*tslot} 1n 1n 1 2)
Ve3 e3 0 PULSE(0 1 {3*tslot} 1n 1n 1 2)
Ve4 e4 0 PULSE(0 1 {4*tslot} 1n 1n 1 2)
Ve5 e5 0 PULSE(0 1 {5*tslot} 1n 1n 1 2)
Ve6 e6 0 PULSE(0 1 {6*tslot} 1n 1n 1 2)
Ve7 e7 0 PULSE(0 1 {7*tslot} 1n 1n 1 2)
Ve8 e8 0 PULSE(0 1 {8*tslot} 1n 1n 1 2)
Ve9 e9 0 PULSE(0 1 {9*tslot} 1n 1n 1 2)

.control
set num_threads=1
save v(vsup) v(inp) v(vrefp) v(clk_pin) v(outp) v(xcmp.xp) v(xcmp.xn) i(Vsup) i(Vbuf)
tran 10n 56u
let vh = 0.5*v(vsup)[0]
let pins = v(inp) - v(vrefp)
let winner = (v(xcmp.xp) + v(xcmp.xn) + abs(v(xcmp.xp) - v(xcmp.xn)))/2

* TRIALS AND DECISIONS
* A trial is inp - vref at the pins 1 ns before its strobe, its decision outp 20 ns before the strobe falls.
* The last bracket lies between the last trial decided low and the last decided high.
let trials = vector(10)
let edges = vector(10)
let lows = 0
let highs = 0
let undecided = 0
let n = 1
while n <= 10
  meas tran t_rise when v(clk_pin)=$&vh rise=$&n
  meas tran t_fall when v(clk_pin)=$&vh fall=$&n
  let t_look = t_rise - 1n
  let t_hold = t_fall - 20n
  meas tran trial find pins at=$&t_look
  meas tran level find v(outp) at=$&t_hold
  let trials[n - 1] = trial
  let edges[n - 1] = t_rise
  if level > 1.4*vh
    let high = trial
    let highs = highs + 1
  else
    if level < 0.6*vh
      let low = trial
      let lows = lows + 1
    else
      let undecided = undecided + 1
    end
  end
  let n = n + 1
end

* TRIP POINT
* With every decision on one side the trip point lies beyond the search's reach, and with a strobe left
* undecided the bracket means nothing: the run then prints no figure.
if lows > 0 & highs > 0 & undecided = 0
  let offset_mv = 500*(low + high)
  let bracket_mv = 1000*(high - low)
  let trip = (low + high)/2
  let gap = abs(trials - trip)
  let best = 0
  let k = 0
  while k < 10
    if gap[k] < gap[best]
      let best = k
    end
    let k = k + 1
  end
  let t_edge = edges[best]
  meas tran t_win when winner=$&vh rise=1 from=$&t_edge
  let tdec_ns = 1e9*(t_win - t_edge)

  * IDLE
  * The comparator alone, 2 us after the last strobe.
  meas tran i_all avg i(Vsup) from=52u to=56u
  meas tran i_buf avg i(Vbuf) from=52u to=56u
  let idle_ua = -1e6*(i_all + i_buf)

  echo "offset_mv = $&offset_mv"
  echo "bracket_mv = $&bracket_mv"
  echo "tdec_ns = $&tdec_ns"
  echo "idle_ua = $&idle_ua"
else
  echo "comp: no trip point: $&lows decisions low, $&highs high, $&undecided undecided"
end
.endc
.end
