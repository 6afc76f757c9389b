biasstart: start-up of the bias from all-zero on a {ramp_us} us VDD ramp with the square ripple, then its supply sensitivity
.param ramp_us = 1
.param code = 32
.param half = 0
.param tstop = {ramp_us*1u + 40u}
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/fixture.spice

* BLOCKS
* Ammeters at the bias block's supply (vib), ground (vis), DAC reference (vidac) and start-up return (visu).
vib vddp vddb dc 0
vis vssb 0 dc 0
vidac ibdacb ibdac dc 0
visu vsu 0 dc 0
xbias vddb vssb vsu vbp vbd ibdacb tr_bias
xcore vddp 0 iin vout vbp vbd y y amp amp tr_core
xdac vddp 0 iin d0 d1 d2 d3 d4 d5 dh ibdac tr_trimdac
xcmp vddp 0 vout vrefp cmp_clk cmpp cmpn tr_comp
xbufp cmp cmpp vddp 0 sg13g2_buf_1
xbufn cmpn_o cmpn vddp 0 sg13g2_buf_1

* SUPPLY
vsup vramp 0 pwl(0 {state_check*vdd} {ramp_us*1u} {vdd})
vrip vsrc vramp pulse({-10m*(1 - state_check)} {10m*(1 - state_check)} 0 5n 5n 4.995u 10u)
vctl ctl 0 dc 0

.tran 20n {tstop} uic
.control
set num_threads=1

* STATE CHECK
if state_check = 1
  set state_nodes = ( iin vout y amp vbp vbd ibdac )
  .include $ROOT/bench/state.spice
  quit
end

* The logic holds the strobe low while the bias starts.
alterparam strobe = 0
reset
run
* The bias current is taken at the ground and DAC-reference pins, so the ripple edges' charging current into
* the PMOS gate lines, which flows through the supply pin, stays out of the settling.
let vdd = v(vddp)
let ibias = i(vis) + i(vidac)
let istart = i(visu)
write biasstart.raw vdd ibias istart

* Supply sensitivity at DC, from the operating point at each step of the source, with the strobe high again
alterparam strobe = 1
reset
dc vsup 1.12 1.30 0.02
let vdd = v(vddp)
let idd = i(vib)
write biasstart_dc.raw vdd idd
.endc
.end
