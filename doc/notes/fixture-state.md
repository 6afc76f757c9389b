# Fixture benches and the state they start from

Every bench that holds `bench/fixture.spice` starts from an operating point: `ac`, `noise` and `loop` linearise
around it, `dc` sweeps from it, and `step`, `psrr`, `supply` and the supply sweep of `biasstart` start from it.
gmin stepping can end on a second solution, a state that the circuit leaves as soon as it runs, and a bench
that starts there judges a state the product never holds.

## The state check

Each of these benches has a state check (`bench/state.spice`, included in the deck's control block). With the
deck parameter `state_check` at 1 the run computes the bench's operating point, runs a 20 us transient from it
with every stimulus held (the step, the supply ripple and the start-up ramp set to their values at rest) and
prints `state_mv`, the largest difference between the two over the photodiode node, `vout`, `y`, `amp`, `vbp`,
`vbd` and `ibdac`. The run then stops, and the post scripts print nothing in it. The log lists every node's two
values, so a miss names the node that moved.

The check runs once a bench and corner, nominal, in a row of its own (section "own rows: benches from the
product's states" of `signoff/transresistor.toml`), at most 1 mV, about half an LSB. The state is the bench's most
exposed one:

| row | bench | state |
|---|---|---|
| `state_ac` | ac | dark, code 63 |
| `state_loop` | loop | dark, code 63 |
| `state_step` | step | dark, code 63, before the step |
| `state_dc` | dc | dark, code 63, strobe low as the bench runs |
| `state_noise` | noise | 10 uA, code 60 |
| `state_psrr` | psrr | 10 uA, code 60, no ripple |
| `state_supply` | supply | 10 uA, code 32, before the strobes |
| `state_biasstart` | biasstart | dark, code 32, VDD flat at the corner's value, strobe high as in its sweep |

A state check's run costs 4.5 to 14 s, about 170 CPU s over the three sign-off corners. On a settled state
`state_mv` reads tens of nV, so the benches take it as printed.

## Second solution at ss, code 63

On the schematics at ss_1p08V_0C, dark at code 63, the operating point with the strobe held high puts the
photodiode node at 287.6 mV and `vout` at 179.9 mV. A transient from it is at 299.6 mV after 5 us and ends at
299.5 and 171.9 mV, where the operating point with the strobe low also lands. The check reads 11.95 mV in `ac`
and `step` and 12.02 mV in `loop` there (`signoff sim signoff/transresistor.toml ac loop step --corner
ss_1p08V_0C --schematic`), so all three state rows fail on the schematic.

On the drawn blocks, extracted, the same operating point is the settled state: `state_mv` is at most 9.4e-5 mV
over the eight benches at the three sign-off corners (`signoff sim signoff/transresistor.toml ac loop step dc
noise psrr supply biasstart --corner ss_1p08V_0C,ff_1p32V_85C`, and at tt_1p20V_27C). The check does not
change a bench's other runs, so the rows at code 63 read the same before and after it. The same runs give:

| row, ss_1p08V_0C, code 63 | extracted (operating point settled) | schematic (second solution) |
|---|---|---|
| `bandwidth_dark` | 440.2 kHz | 446.9 kHz |
| `phase_margin_dark` | 82.08 deg | 81.97 deg |
| `node_margin_dark` | 86.46 deg, crossover 319 kHz | 87.46 deg, crossover 275 kHz |
| `step_overshoot` | 0.0016 % | 0.718 % |
| `step_settle` | 1.670 us | 1.375 us |

The review of the drawn front end (G2) found the same second solution and the schematic's settled state at
459 kHz, 335 kHz of crossover, 1.62 us and 0.002 %.

## Mended on the way

- **.nodeset of the settled state, tried on the schematic.** In scratch copies of `ac`, `loop` and `step` we set
  the photodiode node, `vout`, `y` and `amp` to their settled values. The operating points of `ac` and `step`
  then failed ('timestep too small' in the transient operating point), and `loop` still landed on the second
  solution (12.02 mV). The state of the comparator's latch and the bias lines matters as much as the core's
  nodes, so a bench is not steered to its state. It checks the state and fails, and a bench whose check fails
  must be mended where it happens.
- **Post scripts in the check's run.** The first runs of `dc`, `psrr` and `biasstart` with the check failed,
  because their post scripts found no record. signoff passes `state_check` to a post script as
  `SIGNOFF_STATE_CHECK`, and `meas/cli.py` prints nothing when it is 1.
