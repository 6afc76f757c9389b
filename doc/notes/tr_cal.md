# tr_cal and its interface in ngspice: first cut

`rtl/tr_cal.sv` in its first cut (W = 20, SLOT = 5; W is now 26, `doc/notes/startup-lines.md`): code 32 for W
cycles after reset, then one slot per bit MSB first;
cmp_clk is high in each slot's last cycle and the clk edge that ends it samples cmp (1 clears the trial
bit); half rises with the last decision and done one cycle later: W + 6 SLOT + 1 = 51 clk edges from
rst_n's release to done.

## Run

- Build: `iverilog -g2012 -o build/tr_cal.vvp rtl/tr_cal.sv`. Yosys (`read_slang; synth -top tr_cal`):
  20 flip-flops, no latch.
- An Icarus testbench (throwaway, not kept) with a comparator stand-in at the rising edge of cmp_clk: targets
  -5, 0, 1, 17, 31, 32, 33, 48, 62, 63, 70 end on the expected codes (clamped to 0..63), 6 strobes each,
  reset values 32/0/0/0, cmp_clk edges only just after rising clk edges; done 52 cycles after release, which
  disagrees with the count above. The logic bench (`doc/notes/logic-bench.md`) measures W + 6 SLOT + 1 = 57
  edges from release to done for W = 26.
- `bench/logic_io.spice` under `signoff sim` at tt (a private configuration and a short deck; the comparator
  stand-in was a behavioural source in that deck only): the search drove the transistor trim DAC, through
  the kit buffers, to code 22 with half = 1 for a 2.93 uA target (22.5 x 128.1 nA = 2.881 uA); first strobe
  25.5 us, sixth 50.5 us, done 52.5 us with reset released at 2 us. signoff inlines the included file and
  replaces `$ROOT` in it too.

## Design failures, cause and fix

- None in the logic. In the test deck, a `>` inside a `.control` `let` was read as an output redirect
  ("ambiguous output redirect"): use `gt`.
