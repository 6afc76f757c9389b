biasstart: start-up of the beta-multiplier bias from all-zero, VDD ramp of {ramp_us} us with the square ripple
* The blocks are wired as in tr_top, with two ammeters: vib in the bias block's supply (ibias, every branch of the
* bias including the start-up branch) and visu in the start-up branch's return (istart). The post script finds
* power-up (VDD at 90%), the end current, the settle time within 5%, and the start-up branch's end current.
* Figures: start_us, ibias_end_ua, startup_end_na.
.param ramp_us = 1
.param code = 32
.param half = 0
.param tstop = {ramp_us*1u + 40u}
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/fixture.spice
vib vddp vddb dc 0
visu vsu 0 dc 0
xbias vddb 0 vsu vbp vbn vbcg vbd ibdac tr_bias
xcore vddp 0 iin vout vbp vbd y y amp amp tr_core
xdac vddp 0 iin d0 d1 d2 d3 d4 d5 dh ibdac tr_trimdac
xcmp vddp 0 vout vrefp cmp_clk cmpp cmpn tr_comp
xbufp cmp cmpp vddp 0 sg13g2_buf_1
xbufn cmpn_o cmpn vddp 0 sg13g2_buf_1
* VDD: a ramp from 0 with the 20 mV peak-to-peak 100 kHz square ripple in series, behind the 10 Ohm source.
vsup vramp 0 pwl(0 0 {ramp_us*1u} {vdd})
vrip vsrc vramp pulse(-10m 10m 0 5n 5n 4.995u 10u)
vctl ctl 0 dc 0
.tran 20n {tstop} uic
.control
set num_threads=1
run
let vdd = v(vddp)
let ibias = i(vib)
let istart = i(visu)
write biasstart.raw vdd ibias istart
.endc
.end
