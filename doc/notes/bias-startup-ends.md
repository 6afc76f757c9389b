# Bias start-up at the ends of the ranges

`bias_startup` read 9.50 us of 10 at ff/1.08 V/85 °C (extracted), and it had grown with every change on the
multiplier's PMOS line. We added a 37 fF cap from vdd to the start-up node su and shortened the cascode leg Xl6.
The start-up now takes at most 6.97 us at every end of the ranges, and 6.22 to 7.06 us at ff/1.08 V/85 °C over
ten mismatch samples.

## Cause

- The weak pull-up is four W 0.15 / L 40 devices in series with their gates on vss. Their channels must be charged
  through the chain itself, and the last device conducts only once its source has passed its threshold, so su
  stayed near vss for about 2 us after the 1 us ramp at ff/1.08 V/85 °C. The injection then started late and weak
  (su at 0.2 to 0.45 V, 1 to 6 uA), and gp took another 2 us to fall.
- After the release the multiplier climbs on its own with the time constant of gp (about 40 pF of gates against
  Xp2's gm, with the loop's positive feedback), 2.5 to 3 us at ff/85 °C. Its cascode gate vcn was slower still:
  Xl6 (W 6 / L 32) formed its channel from its drain as gp fell and pulled vcn to -0.3 to -0.6 V, which cut the
  Xn2 branch off until the 0.33 uA leg had recharged it.

## Fix

- `Xck` (cap_cmim, 5 by 5 um, top plate su, bottom plate vdd) lifts su with the supply, so the injection starts
  with the ramp. On the 100 us ramp the bias is within its band before VDD reaches 90 %, as before.
- `Xl6` is W 3 / L 16 (same W/L, a quarter of the gate), so vcn now dips by tens of mV.

The cap adds nothing at DC: the start-up branch still ends with only the pull-up's current flowing into vsu, and
with the injection device cut (`startup_cut`) the bias stays dead at tt and ss (`ibias_end` 0.002 to 0.016 uA), so
the figures that tell a dead or half-started bias work as before.

## Results

Extracted bias, core, DAC and comparator, 1 us ramp (`signoff sim bench/crossings.toml biasstart --corner <end>
--samples 0 -j 3`), on commit 1000eb6 and after the change. The 100 us ramp reads 0 us at every end, before and
after.

| end | before | after |
|---|---|---|
| tt/1.20 V/27 °C | 3.22 us | 1.39 us |
| ss/1.08 V/0 °C | 6.90 us | 5.32 us |
| ss/1.08 V/85 °C | 7.07 us | 4.26 us |
| ss/1.32 V/0 °C | 7.68 us | 6.57 us |
| ss/1.32 V/85 °C | 6.51 us | 6.28 us |
| ff/1.08 V/0 °C | 5.20 us | 4.46 us |
| ff/1.08 V/85 °C | 9.50 us | 6.97 us |
| ff/1.32 V/0 °C | 2.76 us | 3.14 us |
| ff/1.32 V/85 °C | 7.25 us | 3.85 us |
| tt/1.08 V/27 °C | 5.08 us | 3.47 us |
| tt/1.32 V/27 °C | 5.55 us | 5.15 us |
| tt/1.20 V/0 °C | 5.41 us | 4.28 us |
| tt/1.20 V/85 °C | 6.37 us | 3.35 us |

Over the same runs `ibias_end` is at least 11.50 uA, `startup_end` at most 59.5 nA and `bias_supply_sens` at most
0.0803 %/%. The own row `bias_startup_fast_hot` (`signoff sim signoff/transresistor.toml biasstart -j 3`) reads
6.22 to 7.06 us over ten samples at ff/1.08 V/85 °C, sigma 0.24 us, on the 1 us ramp.

Overshoot on the 1 us ramp (extracted, a scratch copy of the bench's runs saving the lines), as the peak beyond the
end value after VDD has reached 90 %:

| end | ibdac, before | ibdac, after | VSG of vbp, before | VSG of vbp, after |
|---|---|---|---|---|
| tt/1.20 V/27 °C | 2.9 mV | 2.3 mV | 0.7 mV | 1.0 mV |
| ss/1.08 V/0 °C | 5.8 mV | 4.9 mV | 2.6 mV | 2.0 mV |
| ss/1.08 V/85 °C | 1.7 mV | 1.7 mV | 0.3 mV | 0.3 mV |
| ff/1.08 V/85 °C | 0.0 mV | 0.0 mV | 0.2 mV | 0.2 mV |
| ff/1.32 V/0 °C | 1.0 mV | 0.7 mV | 0.4 mV | 0.9 mV |
| ff/1.32 V/85 °C | 0.0 mV | 0.0 mV | 0.2 mV | 0.2 mV |

The start-up time is not a smooth function of the sizes. In a sweep of the cap with the bias as its schematic
(4, 5 and 6 um squares at the thirteen ends, 7 and 9 um at five of them) the worst end moved between
ff/1.08 V/85 °C, ss/1.32 V/85 °C and ss/1.08 V/85 °C and read 6.8 to 8.5 us, because the release lands at a
different point of the multiplier's climb.
Any change on gp, su or the cascode lines must rerun `biasstart` at all thirteen ends.

## Design failures

1. **The gp diode at its legs' L.** Xp2 at W 48 / L 32 (the same W/L) adds 384 um^2 to gp. With the old start-up
   the bias took 9.67 us at ff/1.08 V/85 °C (schematic, 8.41 before), and with the cap 7.93 us (schematic), which
   the drawn wiring takes above 8 us. Xp2 stays at L 16 beside Xp1, centred between the two rows of its legs.
2. **Sizing the old start-up with Xp2 at L 32.** A sweep of Xsi (W 0.3 to 1, L 1 and 2), Xss (L 2 to 4) and the
   pull-up (L 30 and 40) read 10 to 12 us worst over five ends. A shorter pull-up releases later but cannot be held
   off by Xss at 1.32 V: `startup_end` rose to 263 to 382 nA.
3. **A boost proportional to the multiplier's deficit.** One Xn2 unit against a fraction of an Xn1 unit, the
   difference mirrored into a sink on gp. The comparing node settles 50 mV above vss at the operating point, where
   the sink still conducts, so the bias current rose 20 to 48 %.
4. **A start-up cut by a state comparator.** A sense leg on gp (1/12 of Xp2) against one Xn2 finger at rb, with
   an inverter cutting the injection at 86 % of the end current. On the schematic the worst of thirteen ends was
   7.38 us, but extracted 9.5 to 10.3 us at ss/1.08 V/85 °C and ss/1.32 V/0 °C: the comparator's node carried
   120 to 160 fF of wiring, and its late release overshot. It was dropped for the cap, which needs one device.
