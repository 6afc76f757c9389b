model_blocks: the core with its bias and the trim DAC at code 32, swept over every code's input, for the model's static fit
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/reference.spice
vsup vsrc 0 dc {vdd}
rsup vsrc vddp 10
xbias vddp 0 0 vbp vbd ibdac tr_bias
xcore vddp 0 iin vout vbp vbd y y amp amp tr_core
xpd iin ctl photodiode
xcadc vout 0 cap_cmim w=36u l=36u
vctl ctl 0 dc 0

* DAC AT CODE 32
* d5 sits on the rail and every other bit on ground, the kit buffers' levels at rest. The ammeter reads the
* current of the 32 units, from which the model scales every other code.
xdac vddp 0 idac 0 0 0 0 0 vddp 0 ibdac tr_trimdac
vdac iin idac dc 0

.control
set num_threads=1

* DAC CURRENT IN THE DARK
op
let low = -i(vdac)*1e6
let high = 21 - low

* TRANSFER
* The light also stands in for the other codes' current: from code 0 in the dark, where it cancels the DAC's
* 32 units, to 1 uA beyond 20 uA above code 63 with its half cell.
dc vctl $&low $&high 0.25
let iph = v(ctl)*1e-6
let idac = i(vdac)
let node = v(iin)
let vr = v(vrefs)
write model_static.raw iph v(vout) idac node vr
.endc
.end
