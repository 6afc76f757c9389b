* dc_two: a sweep of two points, too few for a best-fit line; made by tests/cases/make_cases.py
iph 0 in dc 0
r1 in 0 1
bout vout 0 v = 0.25 + 15e3*v(in)
.control
set filetype=binary
dc iph 0 20u 20u
let iph = "i-sweep"
write dc_two.raw iph v(vout)
.endc
.end
