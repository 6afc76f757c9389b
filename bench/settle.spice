settle: dark settling at the comparator's gates after the trim code steps from 32 to {code}
* The band is 0.35 mV at every corner, about 1/4 of the smallest LSB of the dc bench (ss). The search leaves
* each bit 4 cycles (4 us) to settle.
.param code = 0
.param half = 0
.param tsw = 10u
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.include $ROOT/ip/tr_top.spice
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/reference.spice
.include $ROOT/bench/codebuf.spice
rsup vsrc vddp 10
vsup vsrc 0 dc {vdd}
xtop vddp 0 iin vout vrefp cmp_clk cmp d0 d1 d2 d3 d4 d5 dh tr_top
xpd iin ctl photodiode
xcadc vout 0 cap_cmim w=36u l=36u
vctl ctl 0 dc 0

* CODE STEP AT TSW
* Bit 5 always falls, so {code} must be below 32. The other bits rise as the target needs, with 1 ns edges.
vc5 c5 0 pwl(0 {vdd} {tsw} {vdd} {tsw+1n} 0)
vc4 c4 0 pwl(0 0 {tsw} 0 {tsw+1n} {b4*vdd})
vc3 c3 0 pwl(0 0 {tsw} 0 {tsw+1n} {b3*vdd})
vc2 c2 0 pwl(0 0 {tsw} 0 {tsw+1n} {b2*vdd})
vc1 c1 0 pwl(0 0 {tsw} 0 {tsw+1n} {b1*vdd})
vc0 c0 0 pwl(0 0 {tsw} 0 {tsw+1n} {b0*vdd})
vch ch 0 dc 0
vck ck 0 dc {vdd}                      ; strobe high, as in the fixture
xcb vddp c0 c1 c2 c3 c4 c5 ch ck d0 d1 d2 d3 d4 d5 dh cmp_clk codebuf

.tran 10n 30u
.control
set num_threads=1
run

* LAST EXIT FROM THE BAND
* The comparator decides on its gates, behind 39 kohm and 6 pF each, so the row times their difference.
* vout's own settling is printed beside it.
let bandv = 0.35e-3
let gates = v(xtop.xcmp.gp) - v(xtop.xcmp.gn)
meas tran gfin avg gates from=25u to=30u
let gdev = abs(gates - gfin)
meas tran tgate when gdev=bandv fall=last
let settle_us = (tgate - 10e-6)*1e6
meas tran vfin avg v(vout) from=25u to=30u
let vdev = abs(v(vout) - vfin)
meas tran tout when vdev=bandv fall=last
let vout_settle_us = (tout - 10e-6)*1e6
echo "settle_us = $&settle_us"
echo "vout_settle_us = $&vout_settle_us"
.endc
.end
