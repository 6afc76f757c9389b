supply: supply current at 10 uA in, code 32, comparator clock stopped after four strobes
* The mean is taken over a transient, not an operating point, and it includes the 10 uA photocurrent, which the
* input branch draws from the supply.
.param iin_ua = 10
.param code = 32
.param half = 0
.include $ROOT/ip/tr_top.spice
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/fixture.spice
xtop vddp 0 iin vout vrefp cmp_clk cmp d0 d1 d2 d3 d4 d5 dh tr_top
vsup vsrc 0 dc {vdd}
vctl ctl 0 dc {iin_ua}
.csparam vdd = {vdd}

* SIMULATOR
* The comparator's regeneration stopped the run at ss, 1.08 V, 85 C ('timestep too small' 36 ns after the first
* strobe); the same step control as in compos, whose note gives the cause.
.option chgtol=1e-16 trtol=1

.control
set num_threads=1

* STATE CHECK
if state_check = 1
  set state_nodes = ( iin vout xtop.y xtop.amp xtop.vbp xtop.vbd xtop.ibdac )
  .include $ROOT/bench/state.spice
  quit
end

* Four strobes before the window, as the search leaves the comparator: a latch never clocked rests at its
* metastable point in the operating point and the kit buffers behind it then draw crowbar current.
let ckhi = vdd
alter @vck[pulse] = [ 0 $&ckhi 2u 1n 1n 0.5u 1u 4 ]
tran 50n 30u

* MEAN OVER 20 TO 30 US
meas tran iavg avg i(vsup) from=20u to=30u
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
