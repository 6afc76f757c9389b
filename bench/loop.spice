loop: return ratio of the transresistor's feedback loop (Tian's two-injection probe at the triode gate)
* Figures: pm_deg (angle between T and -1 where |T| = 1), ugf_khz, loop_db (|T| at 100 Hz).
* The blocks are wired as in tr_top, except that the loop node y and the triode gate g4 are joined through the
* probe: a 0 V series source (voltage injection) and a 0 A shunt source (current injection). Two .ac runs give the
* voltage and current return ratios Tv and Ti; T = (Tv*Ti - 1)/(Tv + Ti + 2) (Middlebrook's general formula).
.param iin_ua = 1
.param code = 32
.param half = 0
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/fixture.spice
xbias vddp 0 0 vbp vbn vbcg vbd ibdac tr_bias
xcore vddp 0 iin vout vbp vbn vbcg vbd y g4 tr_core
xdac vddp 0 iin d0 d1 d2 d3 d4 d5 dh ibdac tr_trimdac
xcmp vddp 0 vout vrefp cmp_clk cmpp cmpn tr_comp
xbufp cmp cmpp vddp 0 sg13g2_buf_1
xbufn cmpn_o cmpn vddp 0 sg13g2_buf_1
vsup vsrc 0 dc {vdd}
vctl ctl 0 dc {iin_ua}
* probe: y (driving side) -> g4 (triode gate)
vpr g4 y dc 0 ac 0
ipr 0 y dc 0 ac 0
.control
set num_threads=1
alter vpr acmag=1
alter ipr acmag=0
ac dec 40 100 1g
let tv = -v(y)/v(g4)
alter vpr acmag=0
alter ipr acmag=1
ac dec 40 100 1g
let ti = (1 + i(vpr))/(-i(vpr))
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac ugf when tmag=1 fall=1
meas ac phu find tph at=ugf
meas ac t100 find tmag at=100
* phase of T at the crossing, wrapped to (-180, 180]; the margin is its angular distance from -1 (in the dark at
* code 0 the unwrapped phase of T rises past 180 deg before the crossing)
let phw = phu - 360*floor((phu + 180)/360)
let pm_deg = 180 - abs(phw)
let ugf_khz = ugf/1e3
let loop_db = 20*log10(t100)
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "loop_db = $&loop_db"
.endc
.end
