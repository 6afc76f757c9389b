# Loop bench: a return ratio whose phase rose past 180 degrees in the dark at code 0

**Seen.** `signoff run signoff/transresistor.toml` (schematic, first core): the own row `phase_margin_dark` printed
415-423 deg at code 0 in the dark. The bench took the margin as 180 deg plus the unwrapped phase of T at |T| = 1.
In that state |T| stayed flat at 77 up to 30 kHz while the phase of T rose, past 180 deg at 120 kHz (|T| still
36), to 239 deg at the crossing (5.8 MHz, tt). The voltage-injection ratio Tv rose with it, the current-injection
ratio Ti did not. The bench was changed to print the angle between T and -1 at the crossing (59 deg).

**Cause.** In the dark at code 0 the triode pair carried about 4 uA and was close to saturation (gds 16 uS against
gm 26 uS at tt), so the feedback device `Xmcs` above it acted as a cascode and the loop node y had a very high
resistance. The follower's gate hung on y, on the driving side of the probe. A source follower with a capacitive
load (the 2 pF ADC capacitor) has an input impedance with a negative real part, so the circuit as opened at the
probe had a right-half-plane pole at y. T then circles -1 once counter-clockwise, which is what a stable closed
loop with one open-loop right-half-plane pole needs; the settle bench's dark steps settled normally. To confirm
it, a scratch copy of the first core with the follower's gate moved to g4 (the far side of the cut, the same net in
the closed circuit) gave a normal T at tt, dark, code 0: phase falling to -120.8 deg at the crossing and a margin
of 59.2 deg, against 239.3 deg and 59.3 deg with the follower on y.

**Fix.**
- The follower's gate is on g4 in `ip/tr_core.spice`, so the probe cuts between the drains that drive the loop
  node and every gate that it drives.
- The pair is held in triode in the dark: L 8 at W/L 2.5 and an I_fix that no longer sags at ss (see
  `doc/notes/core-loop.md`). At code 0 in the dark T's phase now falls as usual, -109 to -112 deg at the crossing
  and 68-71 deg of margin at the three corners (`signoff sim signoff/transresistor.toml loop`, 2026-12-25,
  schematic).
- A closed-loop step beside `loop`: `bench/step.spice` steps the photocurrent by 0.5 uA in the dark at codes 0 and
  63 and prints the overshoot and the settling to 2%. Same run: overshoot 0.5-2.0%, settling 0.78-1.48 us.
