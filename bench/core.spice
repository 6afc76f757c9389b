core: the transresistor core alone on its bias, 0 to 20 uA, and its input resistance
* Figures: lin_pct_fs, span_mv (post script), rin_ohm (photodiode node, 1 kHz, at {iin_ua})
.param iin_ua = 10
.include $ROOT/ip/tr_bias.spice
.include $ROOT/bench/photodiode.spice
rsup vsrc vddp 10
vsup vsrc 0 dc {vdd}
xbias vddp 0 0 vbp vbd ibdac tr_bias
xcore vddp 0 iin vout vbp vbd y y amp amp tr_core
xpd iin ctl photodiode
xcadc vout 0 cap_cmim w=36u l=36u
vctl ctl 0 dc {iin_ua} ac 1

* DAC STAND-IN
* Thirty-two units on a sixteen-unit diode sink 2 x ibdac, about 3.9 uA, which is the DAC's current at code 32.
xref ibdac ibdac 0 0 sg13_lv_nmos w=64u l=32u ng=16
xsink iin ibdac 0 0 sg13_lv_nmos w=128u l=32u ng=32

.control
set num_threads=1

* INPUT RESISTANCE
ac dec 10 100 10k
let rin = mag(v(iin))*1e6
meas ac rin_ohm find rin at=1e3
echo "rin_ohm = $&rin_ohm"

* TRANSFER
dc vctl 0 20 0.5
let iph = v(ctl)*1e-6
write dc.raw iph v(vout)
.endc
.end
