* fixture: the front end in its system, shared by the transistor benches (hand-written).
* The deck places the IP (pins vddp, iin, vout, vrefp, cmp_clk, cmp, d0..d5, dh), defines the supply source on
* node vsrc and the photocurrent control on node ctl (1 uA per volt),
* and the parameters vdd (from signoff), code (trim code 0..63) and half (0 or 1).
* vref: the bench reference, the same at every corner, set to the dark level V_D(32) at typical.
.param vref = 0.187
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32) - 2*floor(code/64)}
* Supply through its source impedance.
rsup vsrc vddp 10
* Reference through the same impedance as the output sees: 1 kOhm with 2 pF at the pin.
vrefs vrefs 0 dc {vref}
rref vrefs vrefp 1k
xcref vrefp 0 cap_cmim w=36u l=36u
* The photodiode and the ADC sampling capacitor (2 pF kit MIM) on the IP's pins (the deck places the IP).
xpd iin ctl photodiode
xcadc vout 0 cap_cmim w=36u l=36u
* Static code and a stopped comparator clock, through kit buffers as the logic would drive them.
vc0 c0 0 dc {b0*vdd}
vc1 c1 0 dc {b1*vdd}
vc2 c2 0 dc {b2*vdd}
vc3 c3 0 dc {b3*vdd}
vc4 c4 0 dc {b4*vdd}
vc5 c5 0 dc {b5*vdd}
vch ch 0 dc {half*vdd}
vck ck 0 dc 0
xb0 d0 c0 vddp 0 sg13g2_buf_1
xb1 d1 c1 vddp 0 sg13g2_buf_1
xb2 d2 c2 vddp 0 sg13g2_buf_1
xb3 d3 c3 vddp 0 sg13g2_buf_1
xb4 d4 c4 vddp 0 sg13g2_buf_1
xb5 d5 c5 vddp 0 sg13g2_buf_1
xbh dh ch vddp 0 sg13g2_buf_1
xbk cmp_clk ck vddp 0 sg13g2_buf_1
