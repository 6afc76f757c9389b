# Port changes against the plan's block ports

- `tr_core` has four more ports than the plan: `y` (the loop node as the feedback device drives it), `g4` (the
  gates of the triode pair and the follower), `amp` (the node regulator's output) and `cgate` (the input device's
  gate). `tr_top` ties `y` to `g4` and `amp` to `cgate`; the `loop` bench opens either pair with a Tian probe, so
  each margin is read on the closed circuit's own operating point. The core no longer takes `vbn` or `vbcg`: I_fix
  and the follower's sink come from legs and diodes of their own on `vbp`. `tr_bias` no longer has `vbcg`: its
  leg and replica diode left with their last consumer; `vbn`, used only inside the bias, is no longer a port.
- `tr_bias` has a port `vsu` for the start-up branch's return. `tr_top` ties it to `vss`; the `biasstart` bench
  puts an ammeter in it to read the start-up branch's end current.
- The port tables are in the README.
