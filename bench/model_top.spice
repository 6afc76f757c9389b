model_top: tr_top in the sign-off fixture, small-signal at 10 uA and code 32, then photocurrent steps at three codes
* Run by model/bench.py, which writes record.spice (vctl with the steps, the code times and bit levels) into the
* run folder.
.param code = 32
.param half = 0
.include $ROOT/ip/tr_top.spice
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/fixture.spice
xtop vddp 0 iin vout vrefp cmp_clk cmp d0 d1 d2 d3 d4 d5 dh tr_top
vsup vsrc 0 dc {vdd} ac 0
.include record.spice

.control
set num_threads=1

* STATE CHECK
* The operating point at 10 uA against a 20 us transient from it with the light held (bench/state.spice). reset
* then restores the record's photocurrent.
alter vctl dc = 10
alter @vctl[pwl] = [ 0 10 2e-5 10 ]
set state_nodes = ( iin vout xtop.y xtop.amp xtop.vbp xtop.vbd xtop.ibdac )
.include $ROOT/bench/state.spice
reset

* TRANSFER AT 10 UA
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

* STEPS AT THREE CODES
* The transient starts at 10 uA, where its operating point converges without source stepping at ss, and the
* light goes off before the first code. Each code is set in the dark through the kit buffers, and the steps
* start once the DAC's line has settled.
alter @vc0[pwl] = [ 0 $&b0s0 $&t1 $&b0s0 $&e1 $&b0s1 $&t2 $&b0s1 $&e2 $&b0s2 $&t3 $&b0s2 $&e3 $&b0s3 ]
alter @vc1[pwl] = [ 0 $&b1s0 $&t1 $&b1s0 $&e1 $&b1s1 $&t2 $&b1s1 $&e2 $&b1s2 $&t3 $&b1s2 $&e3 $&b1s3 ]
alter @vc2[pwl] = [ 0 $&b2s0 $&t1 $&b2s0 $&e1 $&b2s1 $&t2 $&b2s1 $&e2 $&b2s2 $&t3 $&b2s2 $&e3 $&b2s3 ]
alter @vc3[pwl] = [ 0 $&b3s0 $&t1 $&b3s0 $&e1 $&b3s1 $&t2 $&b3s1 $&e2 $&b3s2 $&t3 $&b3s2 $&e3 $&b3s3 ]
alter @vc4[pwl] = [ 0 $&b4s0 $&t1 $&b4s0 $&e1 $&b4s1 $&t2 $&b4s1 $&e2 $&b4s2 $&t3 $&b4s2 $&e3 $&b4s3 ]
alter @vc5[pwl] = [ 0 $&b5s0 $&t1 $&b5s0 $&e1 $&b5s1 $&t2 $&b5s1 $&e2 $&b5s2 $&t3 $&b5s2 $&e3 $&b5s3 ]
alter @vch[pwl] = [ 0 $&bhs0 $&t1 $&bhs0 $&e1 $&bhs1 $&t2 $&bhs1 $&e2 $&bhs2 $&t3 $&bhs2 $&e3 $&bhs3 ]
save v(vout) v(ctl)
tran $&tstep $&tstop 0 $&tmax
let iph = v(ctl)*1e-6
write model_tran.raw iph v(vout)
.endc
.end
