model_blocks: the core and the trim DAC apart on one bias block, for the behavioural model's static fit
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/reference.spice
vsup vsrc 0 dc {vdd}
rsup vsrc vddp 10
xbias vddp 0 0 vbp vbd ibdac tr_bias

* CORE WITH A DAC STAND-IN
* The photodiode's source carries the DAC's current as well as the light, so the sweep covers every code.
xcore vddp 0 iin vout vbp vbd y y amp amp tr_core
xpd iin ctl photodiode
xcadc vout 0 cap_cmim w=36u l=36u
vctl ctl 0 dc 0

* DAC WITH ITS OUTPUT HELD
* The output is swept about the core's node level and read there afterwards. Bits are ideal levels.
xdac vddp 0 iout d0 d1 d2 d3 d4 d5 dh ibdac tr_trimdac
vout iout level dc 0
vlevel level 0 dc 0.25
vb0 d0 0 dc 0
vb1 d1 0 dc 0
vb2 d2 0 dc 0
vb3 d3 0 dc 0
vb4 d4 0 dc 0
vb5 d5 0 dc 0
vbh dh 0 dc 0
.csparam hi = {vdd}

.control
set num_threads=1

* CORE TRANSFER
dc vctl 0 30 0.5
let itotal = v(ctl)*1e-6
let node = v(iin)
let vr = v(vrefs)
write model_core.raw itotal v(vout) node vr

* DAC AT CODES 0, 32 AND 63, THEN THE HALF CELL ALONE
dc vlevel 0.1 0.4 0.01
let idac = -i(vout)
write model_dac0.raw v(level) idac
alter vb5 dc = $&hi
dc vlevel 0.1 0.4 0.01
let idac = -i(vout)
write model_dac32.raw v(level) idac
alter vb0 dc = $&hi
alter vb1 dc = $&hi
alter vb2 dc = $&hi
alter vb3 dc = $&hi
alter vb4 dc = $&hi
dc vlevel 0.1 0.4 0.01
let idac = -i(vout)
write model_dac63.raw v(level) idac
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
alter vb5 dc = 0
alter vbh dc = $&hi
dc vlevel 0.1 0.4 0.01
let idac = -i(vout)
write model_dachalf.raw v(level) idac
.endc
.end
