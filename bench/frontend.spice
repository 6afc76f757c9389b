frontend: power-up, dark-level search and 0 to 20 uA of the whole front end with its logic
* Figures: cal_cycles, offset_raw_mv, offset_cal_mv, span_mv, strobe_margin_cycles, trim_margin_lsb,
* dac_margin_cycles, raw_margin_cycles, dac_lag_lsb, code, half
.param code = 32
.param half = 0
.param rip_delay = 0
.param tstep = 70u
.csparam tstep = {tstep}
.include $ROOT/ip/tr_top.spice
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/logic_io.spice

* REFERENCE, PHOTODIODE, ADC LOAD
* As in the other benches, but the code comes from the logic.
.include $ROOT/bench/reference.spice
rsup vsrc vddp 10
xpd iin ctl photodiode
xcadc vout 0 cap_cmim w=36u l=36u
xtop vddp 0 iin vout vrefp cmp_clk cmp d0 d1 d2 d3 d4 d5 dh tr_top
xlog vddp 0 clk rst_n cmp d0 d1 d2 d3 d4 d5 dh cmp_clk done tr_logic_io

* SUPPLY
* 1 us ramp with the 20 mV p-p, 100 kHz square ripple in series.
vsup vramp 0 pwl(0 0 1u {vdd})
vrip vsrc vramp pulse(-10m 10m {rip_delay} 5n 5n 4.995u 10u)

* CLOCK AND RESET
* The 1 MHz clock rises at whole microseconds, and rst_n is released at 2.5 us.
vclk clk 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
vrst rst_n 0 pwl(0 0 2.5u 0 2.501u {vdd})

* THERMAL VOLTAGE
* A bench node for the post script, which bounds the DAC's current error by the gate line's lag over UT.
but ut 0 v='8.617333e-5*(temper + 273.15)'

* PHOTOCURRENT
* Dark until the search is done (about 60 us), then 20 uA from tstep.
vctl ctl 0 pwl(0 0 {tstep} 0 {tstep + 0.1u} 20)

.save v(vddp) v(vout) v(vrefp) v(done) v(cmp_clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(dh) v(xtop.xbias.rb)
+ v(xtop.ibdac) v(ut)
.control
set num_threads=1

* MISMATCH RUNS END AT THE STEP
* The rows that take mismatch samples read the offsets and the code, all before the photocurrent step, so
* their runs stop there and only the nominal runs go on to the span. The kit draws a threshold shift (delvto)
* for every device of a mismatch run and none in a nominal one, and the comparator's output buffer shows it.
let drawn = @n.xtop.xbufp.xn0.nsg13_lv_nmos[delvto]
set sampled = 0
let tstop = tstep + 20u
if drawn ne 0
  set sampled = 1
  let tstop = tstep
end
tran 50n $&tstop
let sampled = 0*time + $sampled
let vdd = v(vddp)
let vref = v(vrefp)

* BIAS CURRENT
* Read from the drop across the multiplier's rsil resistor. Only its settling is used, so the divisor need not
* match the resistor's size or corner.
let ibias = v(xtop.xbias.rb)/29.1e3
let ibdac = v(xtop.ibdac)
let ut = v(ut)
write frontend.raw vdd v(vout) vref v(done) v(cmp_clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(dh) ibias ibdac ut
+ sampled
.endc
.end
