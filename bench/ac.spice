ac: transimpedance and -3 dB bandwidth with the 10 pF photodiode
.param iin_ua = 1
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

ac dec 40 100 100meg

* TRANSIMPEDANCE
* One volt of ctl is 1 uA, so rt is in ohm.
let rt = mag(v(vout))*1e6
meas ac rt1k find rt at=1e3
let bwlev = rt1k/sqrt(2)
meas ac fbw when rt=bwlev fall=1
let bw_khz = fbw/1e3
let rt_kohm = rt1k/1e3

* INPUT RESISTANCE
let rin = mag(v(iin))*1e6
meas ac rin_ohm find rin at=1e3

echo "bw_khz = $&bw_khz"
echo "rt_kohm = $&rt_kohm"
echo "rin_ohm = $&rin_ohm"
.endc
.end
