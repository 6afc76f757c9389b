* biasstart_exp: VDD ramp and square ripple, exponential bias start; made by tests/cases/make_cases.py
* vdd    = 1.2*t/2us up to 2 us, then 1.2 V with 20 mV p-p square ripple at 100 kHz
* ibias  = 25 uA*(1 - exp(-(t - 3us)/2us)) after 3 us, 0 before
* istart = 5 uA*exp(-(t - 3us)/1us) after 3 us, 0 before
* Expected: t90 = 1.8 us, settle = 3 us + 2 us*ln(20) = 8.991465 us, start_us = 7.191465,
*           ibias_end_ua = 25 (less 25*exp(-18.5) after 40 us), startup_end_na ~ 0
vdd vdd 0 pwl(0 0 2u 1.2 20u 1.2 20.001u 1.21 25u 1.21 25.001u 1.19 30u 1.19 30.001u 1.21 35u 1.21 35.001u 1.19 40u 1.19)
bibias ibias 0 v = time < 3u ? 0 : 25e-6*(1 - exp(-(time - 3u)/2u))
bistart istart 0 v = time < 3u ? 0 : 5e-6*exp(-(time - 3u)/1u)
.control
set filetype=binary
tran 50n 40u 0 50n
let ibias = v(ibias)
let istart = v(istart)
settype current ibias istart
write biasstart_exp.raw v(vdd) ibias istart
.endc
.end
