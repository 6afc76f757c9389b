# First run at the extreme corners: two rows missed

`signoff run signoff/transresistor.toml` on 2026-12-25, schematic, the first run with the ss and ff corners on the
whole design. Both rows then went on the pending list; the outcome is at the end.

**`dac_droop` at ff_1p32V_85C: 0.457 LSB (limit 0.25; tt 0.070, ss 0.072).** The trim DAC's current at code 63
changes by that much while the photodiode node falls from dark to 20 uA. Heat alone raises it:
`signoff sim signoff/transresistor.toml dc --corner tt_1p20V_27C --at temp=27,85` reads 0.273 LSB at 85 C. Cause,
from the DAC's first cut (`doc/notes/trimdac.md`, "Not met yet"): at 85 C the weak-inversion source device and
cascode need more drain voltage than the node leaves them at 20 uA, so the cells' output conductance rises. The
operating point at ff and 20 uA has not been read yet. Fix: not made; the cell's cascode bias and the source
device's VDS are the first things to move.

**`linearity_codes` at ss_1p08V_0C, code 3: 1.516 % FS (limit 1.5; tt 1.18, ff 0.83; code 60 at most 0.78).** At low
codes the output branch carries about 4 uA in the dark; the operating point at code 0 (tt, loop bench, `--schematic`)
shows the triode pair with gds 16 uS against gm 26 uS, i.e. out of triode, so the low end of the transfer bends.
Code 3 at ss was not probed. Fix: not made; a larger I_fix or a smaller triode W/L moves the dark state back into
triode, at the cost of the dark level and Rt, which the dark_mid and lsb rows hold.

**Outcome.** Both rows are met since the core holds the photodiode node with a regulated common gate and the DAC
lost its cascode (`doc/notes/core-loop.md`, `doc/notes/trimdac-steering.md`): `dac_droop` 0.02-0.03 LSB and
`linearity_codes` at most 1.4 % FS at the three corners (`signoff sim signoff/transresistor.toml dc`, 2026-12-25,
extracted core and DAC).
