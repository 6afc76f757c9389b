dac: trim DAC alone, fed by the bias block, its output held at {viout} as the core's regulated node holds it
* Figures: ilsb_na (code 63 current / 63), gain (ilsb_na over a sixteenth of the reference current),
* step63_lsb (code-63 current change for iout +-5 mV, in LSB),
* leak0_na (code 0), half_lsb (half cell alone), dnl32_lsb (step 31 -> 32 less one LSB),
* settle_ns (31 <-> 32, to 1/4 LSB, the slower edge).
.param viout = 0.27
.param code = 63
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32)}
.param half = 0
.include $ROOT/ip/tr_bias.spice
.include $ROOT/bench/codebuf.spice
rsup vsrc vddp 10
vsup vsrc 0 dc {vdd}
xbias vddp 0 0 nc_bp nc_bd ibias tr_bias
vref ibias ibdac dc 0
xdac vddp 0 iout d0 d1 d2 d3 d4 d5 dh ibdac tr_trimdac
vout iout level dc 0
vlevel level 0 dc {viout}

* CODE THROUGH THE KIT BUFFERS
* The transient steps 31 -> 32 at 2 us and back at 7 us, whatever {code}; the dc analyses take {code}.
vc0 c0 0 dc {b0*vdd} pulse({vdd} 0 2u 1n 1n 5u 20u)
vc1 c1 0 dc {b1*vdd} pulse({vdd} 0 2u 1n 1n 5u 20u)
vc2 c2 0 dc {b2*vdd} pulse({vdd} 0 2u 1n 1n 5u 20u)
vc3 c3 0 dc {b3*vdd} pulse({vdd} 0 2u 1n 1n 5u 20u)
vc4 c4 0 dc {b4*vdd} pulse({vdd} 0 2u 1n 1n 5u 20u)
vc5 c5 0 dc {b5*vdd} pulse(0 {vdd} 2u 1n 1n 5u 20u)
vch ch 0 dc {half*vdd}
vck ck 0 dc 0
xcb vddp c0 c1 c2 c3 c4 c5 ch ck d0 d1 d2 d3 d4 d5 dh cmp_clk codebuf

.control
set num_threads=1

* CODE 63 ABOUT THE NODE LEVEL
dc vout -0.005 0.005 0.005
let i63 = -i(vout)
let ilsb = i63[1]/63
let ilsb_na = ilsb*1e9
let gain = ilsb/(i(vref)[1]/16)
let step63_lsb = abs(i63[2] - i63[0])/ilsb
echo "ilsb_na = $&ilsb_na"
echo "gain = $&gain"
echo "step63_lsb = $&step63_lsb"
set ilsbv = $&ilsb

* CODE 0 AND THE HALF CELL
alterparam code = 0
reset
op
let leak0_na = abs(i(vout))*1e9
echo "leak0_na = $&leak0_na"
set leakv = $&leak0_na
alterparam half = 1
reset
op
let half_lsb = (-i(vout) - $leakv*1e-9)/$ilsbv
echo "half_lsb = $&half_lsb"

* MAJOR CARRY 31 -> 32
alterparam half = 0
alterparam code = 31
reset
op
set i31v = $&i(vout)
alterparam code = 32
reset
op
let dnl32_lsb = ($i31v - i(vout))/$ilsbv - 1
echo "dnl32_lsb = $&dnl32_lsb"

* SETTLING 31 <-> 32
reset
tran 2n 12u
let id = -i(vout)
meas tran i32 avg id from=6u to=7u
meas tran i31 avg id from=11u to=12u
let band = $ilsbv/4
let dev32 = abs(id - i32)
let dev31 = abs(id - i31)
meas tran tup when dev32=band fall=last from=2u to=7u
meas tran tdown when dev31=band fall=last from=7u to=12u
let up_ns = (tup - 2u)*1e9
let down_ns = (tdown - 7.001u)*1e9
let settle_ns = max(up_ns, down_ns)
echo "settle_ns = $&settle_ns"
.endc
.end
