.subckt photodiode k ctl
gph k 0 ctl 0 1e-6                       ; 1 uA per volt, noiseless, so .noise leaves out shot noise
cpd k 0 10p                              ; junction
rsh k 0 100meg                           ; shunt
.ends photodiode
