# Core: a regulated common gate holds the photodiode node

The first core held the photodiode node open-loop with an NMOS common gate (gate on a ground-referenced bias line),
so the input resistance was 1/gm of that device, 2 to 5 kOhm, and the node fell by the device's VGS change as the
photocurrent rose. The only feedback loop lay in the output branch. We now close a second, strong loop at the input:
a sense device `Xma` (gate on the node, source at ground) drives the gate of the input device `Xmcg` through its
own high-impedance node `amp`. The node settles where `Xma` carries its load current, so its level is ground
referenced, and the input resistance is 1/gm of `Xmcg` divided by the loop gain. The whole photocurrent still flows
through `Xmcg` into the mirror. The output branch is unchanged in kind: the mirror output, the feedback device
`Xmcs` holding the triode pair's drain at about 70 mV, and the pair with its follower.

## Why not a loop that returns current through the mirror

With every other branch at the node a current source, such a loop gives Rt_closed / Rin = gm_cg * Rt_fwd whatever
its gain, about 2.6 at 1 uA. Rin at most 500 Ohm with a 200 mV span needs at least 20. The span would fall to
25-30 mV, or the returning device would set the transfer instead of the triode pair. Sensing the node voltage
with a gain stage divides Rin by that stage's own gain and leaves the transfer to the pair.

## Budgets

| item | design | run (schematic, tt / ss_1p08V_0C / ff_1p32V_85C) |
|---|---|---|
| node level | VGS of `Xma` (W/L 1/2 at 0.45 uA) | 0.245 / 0.297 / 0.19 V (ss and ff at 1.08 V, 85 C: 0.245, 0.194 V) |
| node movement, 0 to 20 uA | gain ~35 | 1.5 mV at tt |
| regulator loop gain at 100 Hz | gm/gds of `Xma` | 30-33 dB |
| regulator crossing, margin | `Xcc` 3 pF on `amp`, a node whose resistance does not follow the pair's current | 320-440 kHz, 77-89 deg |
| input resistance, 1 kHz | (1/gm_cg) / gain | 37-133 Ohm at 1 and 20 uA, 84-318 Ohm in the dark |
| margin beyond VDsat, 20 uA, code 63 | 50 mV for every saturated device | `Xmcg` 60 mV at ss_1p08V_0C, `Xmfix` 50 mV at ff 1.08 V 85 C |

Figures from `signoff sim signoff/transresistor.toml dc ac loop noise psrr supply settle step --corner
tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_85C` on 2026-12-25 (schematic), and for the node levels and margins an
operating point at 20 uA, code 63 (a scratch deck on the same netlists, not kept).

- **Node level (C4).** The node is the VGS of a weak-inversion device, so it moves with VT and falls with
  temperature, about 100 mV over the corners. Its top is set by the input device at ss and 0 C (1.08 V less the
  mirror's VSG at 31 uA and `Xmcg`'s VDsat), its bottom by `Xmfix` and the DAC at ff and 85 C. The window closes
  only because the DAC loses its cascode (the held node no longer needs it), `Xmcg` is wide (W/L 40) and `Xmfix`
  runs at W/L 6 in moderate inversion.
- **Compensation (C2).** The regulator's dominant pole is `Xcc` on `amp`, whose resistance is set by `Xma` and its
  load at a fixed 0.45 uA. The node's own pole (gm of `Xmcg` over 10 pF) moves 4x between the dark at code 0 and
  20 uA at code 60 and always lies above the crossing.
- **Noise (C3).** A noise voltage of the regulator reaches the input only through the node's conductance to
  ground. That is why `Xmfix` must stay saturated: with the first cut of I_fix in triode at ss the node
  conductance was 4.6 uS and the bias line of `Xmpa` added several pA/rtHz. Saturated, the regulator's devices are
  below 1% of the noise power.
- **Supply paths (C5).** The loop holds the node's voltage, not only `Xmcg`'s current, so the photodiode's 10 pF
  sees almost nothing of VDD: `pd_follow` reads 0.0008-0.004 against its limit of 0.15.
- **Start-up.** From all-zero, `amp` is pulled up by `Xmpa` as soon as vbp is up, `Xmcg` turns on and lifts the
  node until `Xma` conducts. No state of the loop holds the node at zero with the bias running.

## The output branch, kept in triode in the dark

The mirror, pair, follower and the loads of the feedback branch are larger than in the first core (areas in the
netlist comments): with the pair at L 8 and the follower beside it, the drain-path and follower flicker noise fell
enough for the locked noise row (13.9-14.2 pA/rtHz and 19.4 at code 60 in the run named above; the current
figures, with the pair and follower on 5 um fingers, are in the README's results table). I_fix now comes from a
leg and diode of its own (`Xmpf`, `Xmfd`), and the follower's sink from another (`Xmps`, `Xmsd`). The sink sits in
triode at the lowest dark codes, where vout is below 0.1 V, and its gate-drain capacitance kicked the shared vbn
line on every code step; vbn feeds the vbp leg in the bias, so I_fix and Ib then recovered with a 3 us tail and
`settle` read 5.4-6.3 us at code 0. On its own diode the kick dies within 50 ns (`settle` 1.0-1.8 us, 2.5 us at ss
and 85 C).
