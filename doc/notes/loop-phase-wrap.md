# Loop bench: a phase margin of 419 degrees in the dark at code 0

**Seen.** `signoff run signoff/transresistor.toml` (schematic, all three corners): the own row `phase_margin_dark`
printed 415–423 deg at code 0 in the dark, and `phase_margin` read 423 deg at 1 uA when the bench's default code was
set to 0 for a trial. A margin above 180 deg has no meaning, yet the row passed.

**Cause.** The bench took the margin as 180 deg plus the unwrapped phase of the return ratio T at |T| = 1. In the
dark at code 0 the triode pair carries about 4 uA and is out of triode (operating point at tt: gds 16 uS against
gm 26 uS); there |T| stays flat at 77 up to about 30 kHz while the unwrapped phase of T *rises*, linearly in
frequency at first, past 180 deg at about 120 kHz (|T| still about 36) to 239 deg at the crossing (5.8 MHz, tt).
The voltage-injection ratio Tv shows the same rise; the current-injection ratio Ti does not. At codes 32 and above
the phase falls as usual (-96 to -110 deg at the crossing).

**Fix of the measurement.** `bench/loop.spice` now wraps the phase at the crossing to (-180, 180] and prints the
angle between T and -1 there: 59 deg at tt, code 0, dark (the other states are unchanged: 71–86 deg). Read on the
Nyquist plot, T passes the negative real axis to the left of -1 going counter-clockwise, which is what a stable
closed loop needs if the circuit as opened at the probe has one right-half-plane pole; the settle bench's dark
step at code 0 settles to 1/4 LSB in 3.2–3.6 us at every corner.

**Still open.** Whether the opened circuit really has a right-half-plane pole in that state, or the probe reads it
so, is not explained; if it is real, the loop is conditionally stable there (a loss of about 30 dB of loop gain near
120 kHz would make it unstable). It stands on the pending list as `loop_dark_code0`.
