* tr_top: the photocurrent front end, wiring the four leaf blocks (hand-written; not a signoff cell: decks include it).
*
* Ports: vdd vss iin vout vref cmp_clk cmp d0 d1 d2 d3 d4 d5 dh
*   iin     = photodiode node (cathode), vout = output to the ADC sampling capacitor,
*   vref    = reference for the dark-level search (from the system, through its own impedance),
*   cmp_clk = comparator strobe from the search logic (a kit buffer drives it), cmp = buffered comparator decision
*             (high when vout > vref), d0..d5, dh = trim code and half-LSB bit (kit buffers drive them).
.subckt tr_top vdd vss iin vout vref cmp_clk cmp d0 d1 d2 d3 d4 d5 dh
xbias vdd vss vss vbp vbn vbcg vbd ibdac tr_bias
xcore vdd vss iin vout vbp vbn vbcg vbd y y tr_core
xdac vdd vss iin d0 d1 d2 d3 d4 d5 dh ibdac tr_trimdac
xcmp vdd vss vout vref cmp_clk cmpp cmpn tr_comp
* Kit buffers behind the latch: one drives the logic's input, the other loads the complementary side equally.
xbufp cmp cmpp vdd vss sg13g2_buf_1
xbufn cmpn_o cmpn vdd vss sg13g2_buf_1
* Estimated wire loads of the nets between the blocks (kit cparasitic).
xw1 vbp vss cparasitic c=5f
xw2 vbn vss cparasitic c=5f
xw3 vbcg vss cparasitic c=5f
xw4 vbd vss cparasitic c=5f
xw5 ibdac vss cparasitic c=10f
xw6 cmp vss cparasitic c=10f
.ends tr_top
