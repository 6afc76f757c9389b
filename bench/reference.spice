* reference: the bench reference vref of the dark-level search, through the same impedance as the output sees
* (1 kOhm with 2 pF kit MIM at the comparator's pin vrefp). Hand-written; a bench element, not part of the IP.
* vref is the same at every corner: the dark level V_D(32) of the dc bench at typical (tt, 1.2 V, 27 C).
.param vref = 0.1444
vrefs vrefs 0 dc {vref}
rref vrefs vrefp 1k
xcref vrefp 0 cap_cmim w=36u l=36u
