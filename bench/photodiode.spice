* photodiode: bench model of the PPG photodiode (hand-written; a bench element, not part of the IP).
* Ports: k = cathode (the front end's input node), ctl = control voltage of the photocurrent, 1 uA per volt.
* 10 pF junction capacitance and 100 MOhm shunt, anode on the substrate (vss). The photocurrent is a noiseless
* controlled source so that .noise leaves its shot noise out, as the specification asks.
.subckt photodiode k ctl
gph k 0 ctl 0 1e-6
cpd k 0 10p
rsh k 0 100meg
.ends photodiode
