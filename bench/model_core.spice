model_core: the core alone on its bias with the photodiode at its input and its loads at its output, for the model's dynamics
* model/bench.py writes core_input.spice into the run folder: vctl at 10 uA of light plus the DAC's current at
* code 32 from the static deck.
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/reference.spice
vsup vsrc 0 dc {vdd}
rsup vsrc vddp 10
xbias vddp 0 0 vbp vbd ibdac tr_bias
xcore vddp 0 iin vout vbp vbd y y amp amp tr_core
xpd iin ctl photodiode
.include core_input.spice

* BIAS LOAD
* The DAC's sixteen reference diodes, so the bias's DAC leg stays out of triode.
xref ibdac ibdac 0 0 sg13_lv_nmos w=64u l=32u ng=16

* OUTPUT LOADS
* The comparator's input network (39 kohm to 6 pF) forms the output's pole pair with the follower: without it the
* real pole fitted 0.90 MHz against 0.52 MHz at tt. Its strobe is held high as in the fixture, so the latch has
* decided at the operating point.
xcadc vout 0 cap_cmim w=36u l=36u
xcmp vddp 0 vout vrefp vddp cmpp cmpn tr_comp

.control
set num_threads=1
ac dec 20 1k 3meg
let zt = v(vout)*1e6
write model_core_ac.raw zt
.endc
.end
