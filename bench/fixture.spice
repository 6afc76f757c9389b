* CODE BITS
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32) - 2*floor(code/64)}

* SUPPLY AND REFERENCE IMPEDANCE
rsup vsrc vddp 10
.include $ROOT/bench/reference.spice

* PHOTODIODE AND ADC LOAD
xpd iin ctl photodiode
xcadc vout 0 cap_cmim w=36u l=36u                 ; 2 pF sampling capacitor

* STATIC CODE, STROBE HIGH
* Levels go through the kit buffers, as the logic would drive them. The strobe is held high, so the comparator
* has decided at the operating point and holds its latch as after any strobe. With the strobe low from the
* start, gmin stepping leaves the SR latch at its metastable point whatever .nodeset says, and it draws 29 to
* 96 uA of crowbar current with its buffers.
vc0 c0 0 dc {b0*vdd}
vc1 c1 0 dc {b1*vdd}
vc2 c2 0 dc {b2*vdd}
vc3 c3 0 dc {b3*vdd}
vc4 c4 0 dc {b4*vdd}
vc5 c5 0 dc {b5*vdd}
vch ch 0 dc {half*vdd}
.param strobe = 1
vck ck 0 dc {strobe*vdd}

* STATE CHECK
* A run with state_check = 1 compares its operating point with a transient from it (bench/state.spice) and
* stops there. The rows of the benches' own states set it, once a bench and corner.
.param state_check = 0
.csparam state_check = {state_check}
.include $ROOT/bench/codebuf.spice
xcb vddp c0 c1 c2 c3 c4 c5 ch ck d0 d1 d2 d3 d4 d5 dh cmp_clk codebuf
