# Port changes against the plan's block ports

- `tr_core` has two more ports, `y` (the loop node: the feedback device's drain, which drives the triode gate and the follower) and `g4` (the triode
  pair's gate). `tr_top` ties them together; the `loop` bench opens the loop there with a Tian probe
  (a voltage and a current injection at the same cut) so the phase margin is read on the closed circuit's own
  operating point.
- `tr_bias` has a port `vsu` for the start-up branch's sense source. `tr_top` ties it to `vss`; the `biasstart`
  bench puts an ammeter in it to read the start-up branch's end current (design review R6).
