* two_plots: two plots appended in one raw file; made by tests/cases/make_cases.py
iph 0 in dc 0
r1 in 0 1
bout vout 0 v = 0.25 + 15e3*v(in)
.control
set filetype=binary
set appendwrite
dc iph 0 20u 5u
let iph = "i-sweep"
write two_plots.raw iph v(vout)
dc iph 0 20u 5u
let iph = "i-sweep"
write two_plots.raw iph v(vout)
.endc
.end
