* dc_line: straight line vout = 0.25 V + 15 kohm * iph, 0 to 20 uA; made by tests/cases/make_cases.py
* Expected: lin_pct_fs = 0, span_mv = 300. Written in ascii, vectors bare (notype): iph, vout.
iph 0 in dc 0
r1 in 0 1
bout vout 0 v = 0.25 + 15e3*v(in)
.control
set filetype=ascii
dc iph 0 20u 1u
let iph = "i-sweep"
let vout = v(vout)
settype notype iph vout
write dc_line.raw iph vout
.endc
.end
