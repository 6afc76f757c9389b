# Supply bench: 105 uA at tt from a latch that was never clocked

**Seen.** `signoff sim signoff/transresistor.toml supply` read 105 uA at tt and 224 uA at ff_1p32V_85C (limit
100 uA at tt), against 57 uA an hour earlier. Ammeters on each block's supply in a scratch deck put 29 uA (tt) and
96 uA (ff) in the comparator and most of the rest in the kit buffers behind it.

**Cause.** The bench held the comparator's clock low from t = 0. The operating point then leaves the SR latch of
the new comparator at its symmetric, metastable point, a transient without noise keeps it there, and the latch and
the kit buffers on its outputs draw crowbar current. In the product the comparator is strobed during the search
and holds a decision afterwards.

**Fix.** The supply bench strobes the comparator four times before its measurement window, as the search leaves
it: 57.2 uA at tt, 51.3 uA at ss and 65.3 uA at ff (same command, schematic).
