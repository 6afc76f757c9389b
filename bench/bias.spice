bias: start-up of the bias block from all-zero on a 1 us VDD ramp, loaded by the core and the trim DAC, then its supply sensitivity
* Figures (post script meas/post_biasstart.py): start_us, ibias_end_ua, startup_end_na, vdd_sens_pct
.param tstop = 31u
.include $ROOT/ip/tr_core.spice
.include $ROOT/ip/tr_trimdac.spice
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/codebuf.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* LOADS
* Ammeters at the bias block's supply (vib), ground (vis), DAC reference (vidac) and start-up return (visu).
vib vddp vddb dc 0
vis vssb 0 dc 0
vidac ibdacb ibdac dc 0
visu vsu 0 dc 0
xbias vddb vssb vsu vbp vbd ibdacb tr_bias
xcore vddp 0 iin vout vbp vbd y y amp amp tr_core
xdac vddp 0 iin d0 d1 d2 d3 d4 d5 dh ibdac tr_trimdac
xpd iin ctl photodiode
vctl ctl 0 dc 10

* CODE 32 THROUGH THE KIT BUFFERS
xcb vddp 0 0 0 0 0 vddp 0 0 d0 d1 d2 d3 d4 d5 dh cmp_clk codebuf

* SUPPLY
rsup vramp vddp 10
vsup vramp 0 pwl(0 0 1u {vdd})

.tran 20n {tstop} uic
.control
set num_threads=1
run
* The bias current is taken at the ground and DAC-reference pins, away from the ramp's charging current at the
* supply pin. The records take the names that the post script of the whole front end reads.
let vdd = v(vddp)
let ibias = i(vis) + i(vidac)
let istart = i(visu)
write biasstart.raw vdd ibias istart

dc vsup 1.12 1.30 0.02
let vdd = v(vddp)
let idd = i(vib)
write biasstart_dc.raw vdd idd
.endc
.end
