# Core: triode drain voltage drifting with the input current

**Seen.** First cut of `ip/tr_core.spice` (schematic, `dc` bench, tt_1p20V_27C): the transfer from 0 to 20 uA bowed,
and the triode pair's drain `d4` (meant to sit at a constant few tens of mV) rose with the input current.

**Cause.** The drain `d4` is set by the cascode `Mcs` (gate `vbd`) running at a current that follows the input
through the mirror. In this kit the sg13_lv NMOS at L = 2 um in weak inversion shows a low Early voltage
(VA about 1.6 V, read from the operating point: gds against id) from drain-induced threshold shift, so `Mcs`'s
source moved with its drain and current, and the triode's VDS moved with it. With VDS not constant the pair's
I-V is no longer the quasi-linear relation of the plan (R2), and the follower that carries the gate voltage to
`vout` copies the bow.

**Fix.** A small PMOS `Mp3` (W 1.2 / L 9) off the mirror gate feeds about I_in/120 into the output branch node `y`,
a feed-forward term: `Mcs`'s VGS then rises as `y` rises and cancels the drain-induced fall of its VGS, which had
moved the triode's VDS by about 7 mV over the range. After the fix, `dc` at tt (schematic): linearity 0.27 % FS
(limit 1.5 %).
