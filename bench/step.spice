step: closed-loop response to a small photocurrent step in the dark at {code}
* Figures: overshoot_pct (peak beyond the final value, share of the step), settle_us (2% of the step)
.param code = 0
.param half = 0
.param step_ua = 0.5
.include $ROOT/ip/tr_top.spice
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/fixture.spice
xtop vddp 0 iin vout vrefp cmp_clk cmp d0 d1 d2 d3 d4 d5 dh tr_top
vsup vsrc 0 dc {vdd}

* STEP AT 5 US, 20 NS EDGE
vctl ctl 0 pwl(0 0 5u 0 5.02u {step_ua*(1 - state_check)})

.tran 5n 15u
.control
set num_threads=1

* STATE CHECK
if state_check = 1
  set state_nodes = ( iin vout xtop.y xtop.amp xtop.vbp xtop.vbd xtop.ibdac )
  .include $ROOT/bench/state.spice
  quit
end

run

* OVERSHOOT
meas tran v0 avg v(vout) from=4u to=5u
meas tran v1 avg v(vout) from=13u to=15u
meas tran vpk max v(vout) from=5u to=15u
let dv = v1 - v0
let overshoot_pct = 100*(vpk - v1)/dv

* SETTLING
let dev = abs(v(vout) - v1)
let band = 0.02*abs(dv)
meas tran tlast when dev=band fall=last
let settle_us = (tlast - 5e-6)*1e6
echo "overshoot_pct = $&overshoot_pct"
echo "settle_us = $&settle_us"
.endc
.end
