loop: return ratio of either feedback loop of the core, Tian's two-injection probe
* Figures: pm_deg (angle between T and -1 where |T| = 1), ugf_khz, loop_db (|T| at 100 Hz)
.param iin_ua = 1
.param code = 32
.param half = 0
.param probe = 0
.csparam probe = {probe}
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/fixture.spice
xbias vddp 0 0 vbp vbd ibdac tr_bias
xcore vddp 0 iin vout vbp vbd y g4 amp cgate tr_core
xdac vddp 0 iin d0 d1 d2 d3 d4 d5 dh ibdac tr_trimdac
xcmp vddp 0 vout vrefp cmp_clk cmpp cmpn tr_comp
xbufp cmp cmpp vddp 0 sg13g2_buf_1
xbufn cmpn_o cmpn vddp 0 sg13g2_buf_1
vsup vsrc 0 dc {vdd}

* OPERATING POINT
* At ss, 1.08 V, 0 C with the bcs passives the operating point did not converge (source stepping failed); with
* the comparator's SR latch started from one of its two states it does.
.nodeset v(cmpp)=0 v(cmpn)=1
vctl ctl 0 dc {iin_ua}

* PROBES
* probe 0 cuts the transfer loop between y and g4, probe 1 the node regulator between amp and cgate.
vpt g4 y dc 0 ac 0
ipt 0 y dc 0 ac 0
vpn cgate amp dc 0 ac 0
ipn 0 amp dc 0 ac 0

.control
set num_threads=1

* STATE CHECK
if state_check = 1
  set state_nodes = ( iin vout y amp vbp vbd ibdac )
  .include $ROOT/bench/state.spice
  quit
end

* VOLTAGE AND CURRENT INJECTION
if probe = 0
  alter vpt acmag=1
  ac dec 40 100 1g
  let tv = -v(y)/v(g4)
  alter vpt acmag=0
  alter ipt acmag=1
  ac dec 40 100 1g
  let ti = (1 + i(vpt))/(-i(vpt))
else
  alter vpn acmag=1
  ac dec 40 100 1g
  let tv = -v(amp)/v(cgate)
  alter vpn acmag=0
  alter ipn acmag=1
  ac dec 40 100 1g
  let ti = (1 + i(vpn))/(-i(vpn))
end

* RETURN RATIO
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac ugf when tmag=1 fall=1
meas ac phu find tph at=ugf
meas ac t100 find tmag at=100

* The margin is the angle between T and -1 at the crossing, whatever turn the unwrapped phase is on.
let phw = phu - 360*floor((phu + 180)/360)
let pm_deg = 180 - abs(phw)
let ugf_khz = ugf/1e3
let loop_db = 20*log10(t100)
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "loop_db = $&loop_db"
.endc
.end
