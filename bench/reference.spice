* vref is the same at every corner. It sits midway, in LSB, between the dark levels at code 32 at ss/1.08 V/0 C
* and ff/1.32 V/85 C, the lowest and the highest over the specification's ranges. It reaches the comparator
* through 1 kOhm with 2 pF at the pin, a reference buffer's output as the product's user provides it.
.param vref = 0.159
vrefs vrefs 0 dc {vref}
rref vrefs vrefp 1k
xcref vrefp 0 cap_cmim w=36u l=36u
