# Comparator (tr_comp): first cut

Schematic simulations of `ip/tr_comp.spice` in the bench `bench/compos.spice` (slow ramp on inp through 1 kohm
with 2 pF, vref 0.2 V through 1 kohm with 2 pF, strobe 1 MHz through a kit buffer, kit buffers on the outputs).

## Measured (schematic)

| corner | offset_mv | sigma, 10 samples | tdec_ns | kick_mv | kick_dec_mv | idle_ua |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | -0.05 | 0.97 mV (mean +0.53) | 65 | 2.19 | 0.83 | 0.009 |
| ss_1p08V_0C | -0.05 | not run | 82 | 1.95 | 1.25 | 0.001 |
| ff_1p32V_85C | -0.05 | not run | 90 | 3.13 | 0.80 | 0.10 |

At the extremes of the reference range, ss with vref 0.4 V decided in 102 ns and ff with vref 0.1 V in 99 ns.
`tdec_ns` is taken at the least overdrive of the ramp (below 0.1 mV), so a 0.5 mV overdrive decides sooner.
`kick_mv` is the largest excursion of the reference pin over the whole strobe; its peak is at the reset
(falling) edge, 0.5 us away from any decision, and decays with the pin's 2 ns time constant.
`kick_dec_mv` is the excursion between the strobe edge and the decision; it is common to both pins.

## Design failures

1. **Offset sigma about 5 mV (first cut, strong-inversion StrongARM).** Cause: a minimum-length tail
   switch put ~100 uA into the pair, which ran in strong inversion with little gain before the latch fired,
   so the 1 um^2 NMOS latch devices (5.5 mV sigma per pair) reached the input almost undivided; four of ten
   samples fell outside the +-6 mV ramp. Fix: a long tail device (~2.5 uA), so the pair integrates in weak
   inversion (gm/I ~ 25 /V), and 2 um^2 NMOS latch devices: sigma 0.97 mV.
2. **27 mV kickback on the pins (first cut).** Cause: the pair turned fully on at every strobe (tail and
   drains to vdd) and the minimum reset switches took its channel charge off in under a nanosecond, faster
   than the 1 kohm / 2 pF source can absorb. Fix: current-limited tail; a stop (`done`, a NAND of the latch's
   set inputs) that turns the tail off once the SR latch is set, so the pair stays in weak inversion; reset
   stacks with a long NMOS (gate at vdd) above a minimum switch. 2.2 mV peak at tt, 0.8 mV before the decision.
3. **Long reset devices gated by the clock pulled dp/dn to -0.5 V.** Cause: their channel charge (0.15u/8u)
   dumped into dp/dn at each edge. Fix: the long device's gate at vdd and the clock on a minimum switch below it.
4. **Offset depended on the time step; one sample stopped with 'timestep too small'.** Cause: a 5 ns maximum
   step through the slow integration; one sample read 0.35 mV at 10 ns and 1.35 mV at 2 ns and at 1 ns.
   Fix: the bench's transient at most 2 ns a step.

## Open

- The reset-edge kick (2-3 mV peak) is above the 0.5 mV target if that target means the whole strobe.
- During the high phase, after the decision, the output inverter on the winning node passes ~1 uA (x rests
  near 0.7 V once the tail stops). Idle with the clock stopped low is leakage only.
- Mismatch run at tt only; no layout.
- Numerical and supply sensitivity (sign-off run and `signoff sim ... compos --samples N`, 2026-12-25): at 2 ns a
  step, ss sample 4 stops with 'timestep too small' (node vdd) at the reset edge of 48.5 us; at 1 ns that sample
  runs (ss sigma 0.88 mV over 10), but tt sample 3 (at 2.06 us) and ff sample 10 (at 67 us) stop instead. With a
  0.6 pF cap_cmim added on the bench's vdd node (a trial, not kept), ss samples 1-4 all ran but sample 3's offset
  moved from -1.05 to +3.45 mV and the sigma of the four rose to 1.94 mV: the measured trip point depends on what
  the comparator's own supply does at the decision, or on the history of earlier decisions. Neither is explained
  yet; `comp_offset` stays on the pending list.
