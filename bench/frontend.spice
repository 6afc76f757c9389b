frontend: the whole front end with the search logic: power-up, dark-level search, then 0 to 20 uA
* VDD ramps from 0 in 1 us behind 10 Ohm with the 20 mV peak-to-peak 100 kHz square ripple in series; the system
* releases rst_n at 2.5 us; tr_cal (Icarus, in d_cosim) holds code 32 for 20 cycles, decides six bits in slots of
* 5 cycles, sets the half-LSB cell and raises done (~54 us); the photocurrent steps from 0 to 20 uA at 70 us;
* the record ends at 90 us. The post script takes power-up, the offsets over whole ripple periods, the cycles,
* the margins and the span. Figures: cal_cycles, offset_raw_mv, offset_cal_mv, span_mv, strobe_margin_cycles,
* trim_margin_lsb (and code, half).
.param code = 32
.param half = 0
.param rip_delay = 0
.include $ROOT/ip/tr_top.spice
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/logic_io.spice
* The reference, the photodiode and the ADC load as in the other benches (the code comes from the logic here).
.include $ROOT/bench/reference.spice
rsup vsrc vddp 10
xpd iin ctl photodiode
xcadc vout 0 cap_cmim w=36u l=36u
xtop vddp 0 iin vout vrefp cmp_clk cmp d0 d1 d2 d3 d4 d5 dh tr_top
xlog vddp 0 clk rst_n cmp d0 d1 d2 d3 d4 d5 dh cmp_clk done tr_logic_io
* Supply: 1 us ramp and the square ripple in series.
vsup vramp 0 pwl(0 0 1u {vdd})
vrip vsrc vramp pulse(-10m 10m {rip_delay} 5n 5n 4.995u 10u)
* System clock (1 MHz, 1 ns edges, rising at whole microseconds) and reset.
vclk clk 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
vrst rst_n 0 pwl(0 0 2.5u 0 2.501u {vdd})
* Photocurrent: dark, then 20 uA from 70 us (100 ns edge).
vctl ctl 0 pwl(0 0 70u 0 70.1u 20)
.save v(vddp) v(vout) v(vrefp) v(done) v(cmp_clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(dh) v(xtop.xbias.rb)
.control
set num_threads=1
tran 20n 90u
let vdd = v(vddp)
let vref = v(vrefp)
* bias current of the beta multiplier from the drop across its rsil resistor (8 x 520 squares, 29.1 kOhm nominal);
* only its settling is used, so the resistor's corner does not matter.
let ibias = v(xtop.xbias.rb)/29.1e3
write frontend.raw vdd v(vout) vref v(done) v(cmp_clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(dh) ibias
.endc
.end
