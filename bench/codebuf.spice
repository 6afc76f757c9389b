* The buffers sit on the IP's supply pin, as the logic's output buffers would.
.subckt codebuf vdd c0 c1 c2 c3 c4 c5 ch ck d0 d1 d2 d3 d4 d5 dh cmp_clk
xb0 d0 c0 vdd 0 sg13g2_buf_1
xb1 d1 c1 vdd 0 sg13g2_buf_1
xb2 d2 c2 vdd 0 sg13g2_buf_1
xb3 d3 c3 vdd 0 sg13g2_buf_1
xb4 d4 c4 vdd 0 sg13g2_buf_1
xb5 d5 c5 vdd 0 sg13g2_buf_1
xbh dh ch vdd 0 sg13g2_buf_1
xbk cmp_clk ck vdd 0 sg13g2_buf_1
.ends codebuf
