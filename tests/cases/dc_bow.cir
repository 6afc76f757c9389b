* dc_bow: vout = 0.2 + 15k*iph + 0.003*(iph/20u)^2, 21 points; made by tests/cases/make_cases.py
* Expected: lin_pct_fs = 100*0.003*(19/120)/0.303 = 0.156766, span_mv = 303. Binary, vectors i(iph), v(vout).
iph 0 in dc 0
r1 in 0 1
bout vout 0 v = 0.2 + 15e3*v(in) + 0.003*(v(in)/20u)^2
* Tight tolerances: at the default reltol, Newton stops one linearised step short (7.5 uV off).
.options reltol=1e-9 vntol=1e-12
.control
set filetype=binary
dc iph 0 20u 1u
let iph = "i-sweep"
write dc_bow.raw iph v(vout)
.endc
.end
