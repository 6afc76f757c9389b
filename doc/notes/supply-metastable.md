# Supply bench: 105 uA at tt from a latch that was never clocked

**Seen.** `signoff sim signoff/transresistor.toml supply` read 105 uA at tt and 224 uA at ff_1p32V_85C (limit
100 uA at tt), against 57 uA an hour earlier. Ammeters on each block's supply in a scratch deck put 29 uA (tt) and
96 uA (ff) in the comparator and most of the rest in the kit buffers behind it.

**Cause.** The bench held the comparator's clock low from t = 0. The operating point then leaves the SR latch of
the new comparator at its symmetric, metastable point, a transient without noise keeps it there, and the latch and
the kit buffers on its outputs draw crowbar current. In the product the comparator is strobed during the search
and holds a decision afterwards.

**Fix.** The supply bench strobes the comparator four times before its measurement window, as the search leaves
it: 57.2 uA at tt, 51.3 uA at ss and 65.3 uA at ff (same command, schematic).

## The other benches

The same metastable latch stood in every bench that holds the fixture (ac, dc, noise, psrr, step, loop) and in
settle, whose strobe was also low from the start. A `.nodeset` on the latch's outputs in the fixture changed
nothing: printing the operating point of the ac bench at tt with it showed both outputs at 0.585 V and 90 uA from
the supply, because ngspice's gmin stepping, which every one of these operating points needs, starts from a
diagonal conductance large enough that the symmetric point is the only solution and then follows it. `.ic`,
fewer gmin steps, source stepping and the transient operating point did no better.

**Fix.** The fixture (and settle) hold the strobe high. The StrongARM then decides on `vout` against `vref` at
the operating point, the SR latch takes that decision, and the tail and latch draw no current once decided, as
after any strobe of the search. The same operating point reads 42 uA from the supply at 1 uA in, against 90 uA.
Two benches set the strobe low where they need it:
- `biasstart`, whose start-up transient runs with the strobe low, as the logic holds it in reset; its dc sweep
  runs with it high.
- `dc`, because with the strobe high its operating points at codes 60 and 63 at ss_1p08V_0C land on a second
  solution (photodiode node 0.283 V against 0.2995 V, `vout` 8 mV high) that a transient from it leaves within
  20 us; the transfer at code 60 then read 3.0 % FS and the droop 1.2 LSB. With the strobe low they land on the
  settled state, so this bench keeps the latch undecided. Its crowbar current moves VDD by under 1 mV through the
  10 ohm source.

**What moved.** `signoff sim signoff/transresistor.toml dc ac noise psrr step settle supply` at the three
corners, core and DAC extracted, bias and comparator schematic, with the latch undecided and then decided:

| figure | change |
|---|---|
| `ac.bw_khz` (every state) | -0.5 to -0.85 % |
| `psrr.psrr_db` | -0.1 to -0.35 dB |
| `settle.settle_us` | +1.5 to +6.8 % (ff, code 16: 1.54 to 1.65 us) |
| `step.settle_us` | +1.1 to +1.4 % |
| `step.overshoot_pct` | under 0.07 % either way |
| `noise.in_pa_rthz`, `supply.idd_ua` | under 0.1 % |
| `dc` figures | under 0.6 % at tt and ff with the strobe high; with the strobe low as kept, ss reads as before (`lin_pct_fs` 0.3386 against 0.3389) |
