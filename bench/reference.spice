* vref is the same at every corner, close to the dark level of the dc bench at code 32 and tt. It reaches the
* comparator through 1 kOhm with 2 pF at the pin, a reference buffer's output as the product's user provides it.
.param vref = 0.1455
vrefs vrefs 0 dc {vref}
rref vrefs vrefp 1k
xcref vrefp 0 cap_cmim w=36u l=36u
