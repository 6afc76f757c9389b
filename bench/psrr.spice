psrr: rejection of a 100 kHz supply ripple at 10 uA
* The post script fits the ripple at the IP's supply pin (vdd), at vout and at the photodiode node (vpd).
.param iin_ua = 10
.param code = 32
.param half = 0
.include $ROOT/ip/tr_top.spice
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/fixture.spice
xtop vddp 0 iin vout vrefp cmp_clk cmp d0 d1 d2 d3 d4 d5 dh tr_top

* SUPPLY WITH 10 MV RIPPLE
vsup vsrc 0 dc {vdd} sin({vdd} {10m*(1 - state_check)} 100k 10u)
vctl ctl 0 dc {iin_ua}

.control
set num_threads=1

* STATE CHECK
if state_check = 1
  set state_nodes = ( iin vout xtop.y xtop.amp xtop.vbp xtop.vbd xtop.ibdac )
  .include $ROOT/bench/state.spice
  quit
end

tran 20n 80u 10u
let vdd = v(vddp)
let vpd = v(iin)
write psrr.raw vdd v(vout) vpd
.endc
.end
