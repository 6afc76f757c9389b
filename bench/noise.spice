noise: input-referred current noise at 1 kHz and 10 uA, photocurrent shot noise excluded
* The photocurrent source is noiseless at 1 uA per volt of ctl, so the noise referred to ctl in V/rtHz is the
* input current noise in uA/rtHz.
.param iin_ua = 10
.param code = 32
.param half = 0
.include $ROOT/ip/tr_top.spice
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/fixture.spice
xtop vddp 0 iin vout vrefp cmp_clk cmp d0 d1 d2 d3 d4 d5 dh tr_top
vsup vsrc 0 dc {vdd}
vctl ctl 0 dc {iin_ua} ac 1

.control
set num_threads=1

* STATE CHECK
if state_check = 1
  set state_nodes = ( iin vout xtop.y xtop.amp xtop.vbp xtop.vbd xtop.ibdac )
  .include $ROOT/bench/state.spice
  quit
end

noise v(vout) vctl lin 2 1000 1001
setplot noise1
let in_pa_rthz = inoise_spectrum[0]*1e-6*1e12
echo "in_pa_rthz = $&in_pa_rthz"
.endc
.end
