# Noise at the highest calibrated code: 23.4 pA/rtHz at code 60

**Seen.** `signoff run signoff/transresistor.toml` on 2026-12-25 (schematic): the own row `noise_codes` (input-referred
noise at 1 kHz and 10 uA, limit 20 pA/rtHz, at codes 3 and 60) read 23.4 at ff_1p32V_85C, 21.6 at tt and 20.8 at ss,
code 60; at code 3 at most 14.7, and the locked `noise` row (code 32) 17.2–17.9.

**Cause.** ngspice's per-device contributions (`.noise` with a summary point, tt and ff, code 60) spread over about
twenty devices, none above 13% of the power: the core's mirror Mp1/Mp2 (23%), the triode drain path (feedback
device Mcs, its gate line's diode Xbd and leg Xl3: 20%, each referred to the input by I/Vd, about 300 uS at 20 uA),
the trim DAC's reference (its bias leg Xl5 and the reference strings, 16%, reaching the input 15 times at code 60),
the triode pair (9%) and the bias. Between codes 32 and 60 the input branch rises from 17 to 21 uA and the DAC's
reference gain doubles, so every one of these grows.

**Attempts** (each followed by a whole `signoff run` or by `signoff sim ... noise` at the three corners):
1. Gate area x4 on Xl5, Xbd, Xl3 and the beta multiplier's Xn1/Xn2, x2 on the DAC's reference strings (unit W/L at a
   larger geometry) and on the mirror Mp1/Mp2: noise_codes met (18.4 worst), but `bias_startup` failed at ss
   (45 us), the LSB fell to 1.06 mV and `dark_mid` reached −19.8 LSB at ss.
2. As 1 with the reference strings and Xn1/Xn2 restored, Xn1/Xn2 at L 3 (x2.25) and Mcs at x2 area: noise_codes
   19.4 worst, but `phase_margin_dark` fell to 33.8 deg (ff, code 0: Mcs's capacitance on the loop nodes) and
   `bias_startup` still failed at ss (39–45 us).
3. Mp1/Mp2 x2, Xbd x4 and Xl5 x4 only: bias start-up and phase margins met, noise_codes 19.8 at tt but 20.8 at ff
   and 20.5 at ss (still missed), while `linearity` at ss went from 0.47 to 1.00 % FS and the span from 244 to
   318 mV at ss. With the core restored and only Xbd and Xl5 larger, `dc` at ss still read 0.97 % FS and 318 mV:
   the larger Xbd moves the triode drain voltage Vd (inferred from Rt; Vd itself was not printed), and Vd sets both
   Rt and the I/Vd gain of every drain-path noise source (noise at code 60 then read 21.0–22.1).

All three were undone; the design stands as before them. The row stays on the pending list with its best figure
(23.4 pA/rtHz at ff, code 60, on the design as it stands).

**For the corner work.** Vd is the lever that moves the drain-path noise, Rt, the span and the linearity together; a
larger Vd with a smaller triode W/L (Rt kept) lowers the I/Vd gain of the largest group. The DAC's reference noise
can only fall with its area or with a larger reference current. Gate area on the bias's PMOS line gp or on the
beta multiplier's NMOS pair slows the start-up at ss (see `doc/notes/bias-startup-margin.md`).

**Outcome.** With the regulated-common-gate core (larger mirror, triode pair at L 8, follower and feedback-branch
loads of larger area, `doc/notes/core-loop.md`) the row is met without a fourth attempt at the noise itself:
19.0 pA/rtHz at ff_1p32V_85C, code 60, 17.8 at ss and 18.2 at tt (`signoff sim signoff/transresistor.toml noise`,
2026-12-25, schematic).

At the crossings (`doc/notes/crossings.md`, extracted core) the row read 20.008 pA/rtHz at ss, 1.08 V, 0 C with
the passives' `bcs` models, code 60, and the case stood in `signoff/pending`.

**Sixteen reference diodes.** The trim DAC's reference now takes 1.96 uA into sixteen unit diodes in place of
0.49 uA into four (`doc/notes/calibration-timing.md`), so at code 60 the reference's noise reaches the input with a
gain of 60/16 in place of 60/4 on four times the area. At the same crossing the row now reads 18.50 pA/rtHz, and
at the sign-off corners at most 17.08 (ff, code 60, against 18.68 before; core and DAC extracted), so the
pending case is closed.
