.subckt tr_top vdd vss iin vout vref cmp_clk cmp d0 d1 d2 d3 d4 d5 dh
xbias vdd vss vss vbp vbd ibdac tr_bias
xcore vdd vss iin vout vbp vbd y y amp amp tr_core
xdac vdd vss iin d0 d1 d2 d3 d4 d5 dh ibdac tr_trimdac
xcmp vdd vss vout vref cmp_clk cmpp cmpn tr_comp

* LATCH BUFFERS
* One drives the logic's input, the other loads the complementary side equally.
xbufp cmp cmpp vdd vss sg13g2_buf_1
xbufn cmpn_o cmpn vdd vss sg13g2_buf_1

* WIRE LOADS
xw1 vbp vss cparasitic c=5f
xw2 vbd vss cparasitic c=5f
xw3 ibdac vss cparasitic c=10f
xw4 cmp vss cparasitic c=10f
.ends tr_top
