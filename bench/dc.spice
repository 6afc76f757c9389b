dc: transfer over 0 to 20 uA at a fixed trim code
* Figures: lin_pct_fs, span_mv (post script), lsb_mv, dark_mid_lsb, dark32_mv, dac_droop_lsb, ilsb_na
.param code = 32
.param half = 0
.include $ROOT/ip/tr_top.spice
.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/fixture.spice
xtop vddp 0 iin vout vrefp cmp_clk cmp d0 d1 d2 d3 d4 d5 dh tr_top
vsup vsrc 0 dc {vdd}
vctl ctl 0 dc 0

* DAC REPLICA
* A bench copy of the DAC with its own bias, at code 63, its output forced to the photodiode node's voltage.
* It reads the DAC current as the node moves with the photocurrent, and the IP's own DAC is left alone.
xbr vddp 0 0 nc_bp nc_bd ibr tr_bias
xdr vddp 0 iinr dr1 dr1 dr1 dr1 dr1 dr1 0 ibr tr_trimdac
vdr1 dr1 0 dc {vdd}
eiin iinf 0 iin 0 1
vmeas iinf iinr dc 0

.control
set num_threads=1

* STROBE LOW
* Held high as in the fixture, the operating points at codes 60 and 63 at ss land on a second solution with the
* photodiode node 17 mV low, which a transient leaves within 20 us (the transfer then reads 3 % FS and the droop
* 1.2 LSB). With the strobe low they land on the settled state, and the comparator's latch is left undecided.
alterparam strobe = 0
reset

* STATE CHECK
if state_check = 1
  set state_nodes = ( iin vout xtop.y xtop.amp xtop.vbp xtop.vbd xtop.ibdac )
  .include $ROOT/bench/state.spice
  quit
end

* TRANSFER
dc vctl 0 20 0.5
let iph = v(ctl)*1e-6
write dc.raw iph v(vout)

* DARK LEVEL AND LSB
alterparam code = 0
reset
op
let vd = v(vout)
set vd0 = $&vd
alterparam code = 63
reset
op
let vd = v(vout)
set vd63 = $&vd
alterparam code = 32
reset
op
let vd = v(vout)
set vd32 = $&vd
let lsb = ($vd63 - $vd0)/63
let lsb_mv = lsb*1e3
let dark_mid_lsb = ($vd32 - v(vrefs))/lsb
let dark32_mv = $vd32*1e3
echo "lsb_mv = $&lsb_mv"
echo "dark_mid_lsb = $&dark_mid_lsb"
echo "dark32_mv = $&dark32_mv"
set lsbv = $&lsb

* DAC DROOP AT CODE 63
* The droop is read in LSB of the replica's own step, from 0 to 20 uA.
alterparam code = 63
reset
dc vctl 0 20 20
let idac = i(vmeas)
let ilsb = abs(idac[0])/63
let ilsb_na = ilsb*1e9
let dac_droop_lsb = abs(idac[0] - idac[1])/ilsb
echo "dac_droop_lsb = $&dac_droop_lsb"
echo "ilsb_na = $&ilsb_na"
.endc
.end
