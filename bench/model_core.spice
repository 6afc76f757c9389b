model_core: the core alone on its bias with the photodiode at its input and its loads at its output, for the model's dynamics
* model/bench.py writes core_input.spice into the run folder: vctl at 10 uA of light plus the DAC's current at
* code 32 from the static deck, and the fall of the transient below.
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
* real pole fitted 0.90 MHz against 0.52 MHz at tt. Its strobe is held high as in the fixture.
xcadc vout 0 cap_cmim w=36u l=36u
xcmp vddp 0 vout vrefp vddp cmpp cmpn tr_comp

* LATCH OFF ITS METASTABLE POINT
* The operating point can leave the latch metastable (ss_1p32V_85C, tt_1p20V_85C). In the transient it then
* decides after 1 to 2 us and kicks vout by up to 2 mV for 3 us. The .ic holds the latch off that point while
* the transient's operating point is found, so it settles at once. ngspice also starts the .ac's operating point
* from it, and the latch's state there moved the fitted poles by at most 0.3 %.
.ic v(cmpp)=1 v(cmpn)=0

.control
set num_threads=1
ac dec 20 1k 3meg
let zt = v(vout)*1e6
write model_core_ac.raw zt

* FALL FROM FULL SCALE
* The light falls from 20 uA to the dark at code 32. So large a fall cuts the follower off, and its sink alone
* then discharges vout's loads; the model keeps that rate as its slew rate.
save v(vout) v(ctl)
tran $&tstep $&tstop 0 $&tmax
let iph = v(ctl)*1e-6
write model_core_fall.raw iph v(vout)
.endc
.end
