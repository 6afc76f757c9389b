supply: supply current at 10 uA in, code 32, comparator clock stopped (from a transient, not an operating point)
* Figure: idd_ua, the mean current drawn from the supply source over 10 us after 20 us of settling; it includes
* the 10 uA photocurrent, which the input branch draws from the supply.
.param iin_ua = 10
.param code = 32
.param half = 0
.include $ROOT/ip/tr_top.spice
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/fixture.spice
xtop vddp 0 iin vout vrefp cmp_clk cmp d0 d1 d2 d3 d4 d5 dh tr_top
vsup vsrc 0 dc {vdd}
vctl ctl 0 dc {iin_ua}
.control
set num_threads=1
tran 50n 30u
meas tran iavg avg i(vsup) from=20u to=30u
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
