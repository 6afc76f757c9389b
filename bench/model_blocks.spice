model: block simulations for the behavioural model's fit, then its PPG-like transient
* Run by model/bench.py, which writes photocurrent.spice (vctl with the record's PWL) into the run folder.
.param code = 32
.param half = 0
.include $ROOT/ip/tr_top.spice
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/fixture.spice
xtop vddp 0 iin vout vrefp cmp_clk cmp d0 d1 d2 d3 d4 d5 dh tr_top
vsup vsrc 0 dc {vdd} ac 0
.csparam hi = {vdd}
.include photocurrent.spice

* LATCH STATE
* The comparator's clock is stopped, as after the search. Its SR latch starts in one of its two states rather
* than at its metastable point, where the kit buffers behind it draw crowbar current.
.nodeset v(xtop.cmpp)=0 v(xtop.cmpn)={vdd}

.control
set num_threads=1

* TRANSFER
dc vctl 0 20 0.5
let iph = v(ctl)*1e-6
write model_dc.raw iph v(vout)

* DYNAMICS AT 10 UA
alter vctl dc = 10
ac dec 20 1k 3meg
let zt = v(vout)*1e6
write model_ac.raw zt

* SUPPLY COUPLING AT 10 UA
alter vctl ac = 0
alter vsup ac = 1
ac dec 20 1k 1meg
let hs = v(vout)
write model_supply.raw hs

* INPUT NOISE AT 10 UA
* ctl is 1 uA per volt, so the noise referred to vctl in V/rtHz is the input noise in uA/rtHz.
alter vsup ac = 0
alter vctl ac = 1
noise v(vout) vctl dec 10 100 100k
setplot previous
let inoise = inoise_spectrum*1e-6
write model_noise.raw inoise

* DARK LEVELS, THEN THE PPG-LIKE RECORD
* The transient starts at 10 uA and the light goes off by 5 us, because its operating point in the dark needed
* source stepping at ss (about 10 s) and at 10 uA it did not. In the dark the code steps through the kit buffers
* from 32 to 0 at 20 us, to 63 at 30 us and back to 32 at 70 us. The light comes up from 110 us. Switching
* cells 0 to 4 leaves a tail of about 5 us (tt), hence their longer slots. An operating point at each code took
* 8 to 17 s at ss instead.
alter vctl dc = 10
alter @vc5[pwl] = [ 0 $&hi 20u $&hi 20.001u 0 30u 0 30.001u $&hi ]
alter @vc4[pwl] = [ 0 0 30u 0 30.001u $&hi 70u $&hi 70.001u 0 ]
alter @vc3[pwl] = [ 0 0 30u 0 30.001u $&hi 70u $&hi 70.001u 0 ]
alter @vc2[pwl] = [ 0 0 30u 0 30.001u $&hi 70u $&hi 70.001u 0 ]
alter @vc1[pwl] = [ 0 0 30u 0 30.001u $&hi 70u $&hi 70.001u 0 ]
alter @vc0[pwl] = [ 0 0 30u 0 30.001u $&hi 70u $&hi 70.001u 0 ]
save v(vout) v(ctl) v(vrefs)
tran $&tstep $&tstop
let iph = v(ctl)*1e-6
let vr = v(vrefs)
write model_tran.raw iph v(vout) vr
.endc
.end
