# tr_cal through the stock OpenROAD flow

`tr_cal` goes through the unmodified OpenROAD flow scripts (ORFS) on the ihp-sg13g2 platform with the sg13g2_stdcell
library, from synthesis to the final report. `flow/run.py` runs ORFS's own Makefile with `flow/config.mk` and
`flow/tr_cal.sdc` in a work folder (`$SIGNOFF_DIR` under signoff, else `build/flow`), sends every log there
(`flow.log` and ORFS's `logs/`), and prints three figures for the `flow` bench. The GDS merge, ORFS's KLayout DRC and
its `make lvs` are not run, because no row reads them.

| figure | read from |
|---|---|
| `setup_slack_ns` | `worst slack max` in the final report `6_finish.rpt`, checked against `finish__timing__setup__ws` in `6_report.json` |
| `hold_slack_ns` | the least slack of the paths under `report_checks -path_delay min` in `6_finish.rpt`, checked against `finish__timing__hold__ws` |
| `route_violations` | the entries of the detailed router's report `5_route_drc.rpt`, which must equal the router's last `Number of violations` in its log |

Both slacks are taken after routing, from the flow's OpenRCX extraction, and OpenSTA gives the worst path over the
slow and fast corners because no corner is named. A missing report, a value that does not parse or is not finite,
a disagreement between the two sources, or a failed flow step ends the script with a non-zero exit and the reason
on stderr. Every run empties `logs`, `objects`, `reports` and `results` first, so no earlier report can be read.

## Settings

- `SYNTH_HDL_FRONTEND = slang`, so the RTL's typedefs, `int` parameters and size casts are read by a full
  SystemVerilog front end (Yosys has `read_slang` built in). ORFS's default `read_verilog -sv` was not tried.
- `CORNERS = slow fast` with `SLOW_LIB_FILES` (1.08 V, 125 C) and `FAST_LIB_FILES` (1.32 V, -40 C). Without them the
  stock flow repairs and reports one corner only.
- `HOLD_SLACK_MARGIN = 0.1` and `SETUP_SLACK_MARGIN = 0.1` (ns). The hold margin makes the repair leave some slack
  at the fast corner. The setup margin only matters in the period sweep below.
- `CTS_CLUSTER_SIZE = 8` and `CTS_BUF_DISTANCE = 100` (um). Liberty's fanout limit of 8 also binds the clock tree.
- `MAKE_TRACKS = flow/tracks.tcl`, with tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells'
  grid. `FASTROUTE_TCL = flow/fastroute.tcl`, with a layer adjustment of 0.3 in place of the platform's 0.05.
- `FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2`. ORFS places fillers after detailed routing, and the platform's decap
  cells are left out of that list.
- `CORE_UTILIZATION = 30`, `PLACE_DENSITY = 0.6`. The block is small, and room for hold buffers costs little beside
  the platform's 17.5 um core margin for the power ring.
- `NUM_CORES = 2` (threads of OpenROAD), because the bench runs beside the simulations in CI.
- The period comes from `CAL_CLOCK_PERIOD_NS` (1000 by default). `config.mk` gives Yosys the same number through
  `ABC_CLOCK_PERIOD_IN_PS`.

With the platform's own tracks and layer adjustment (same run otherwise), global routing took 30 s and detailed
routing 57 s against 8 s and 24 s, and the whole flow 142 s of wall time against 85 s. Both routed without
violation.

## Constraints

| port | constraint | reason |
|---|---|---|
| clk | 1000 ns, driven by `sg13g2_buf_1` | 1 MHz search clock |
| cmp | driven by `sg13g2_buf_1`, input delay 0 to 200 ns (0.2 of the period) | the kit buffer behind the comparator's latch. The comparator decides within about 80 ns of the strobe (its own note, Results), and the strobe rises one period before the sampling edge |
| rst_n | driven by `sg13g2_buf_1`, input delay 0 to 200 ns | release from a reset synchroniser on clk, so recovery and removal are timed |
| code[5:0], half, cmp_clk, done | 7 fF load, output delay 0 to 200 ns | one kit `sg13g2_buf_1` (2.1 fF at the slow corner) over about 5 fF of wire |

Every cell and net is derated by 1.05 late and 0.95 early, on data and clock paths alike. The minimum input delay
of 0 is pessimistic for hold. The comparator's output cannot move until the strobe has risen, some tens of
nanoseconds after an edge.

## Results

Run at 1 MHz: `make flow` (`build/venv/bin/python flow/run.py`), and `signoff sim signoff/transresistor.toml flow
--corner tt_1p20V_27C`, which gave the same figures and met `flow_setup`, `flow_hold` and `flow_route`. ORFS as
installed, OpenROAD 26Q2, Yosys 0.69. All figures come from the routed layout, with the flow's own extraction.

| figure | value | worst at |
|---|---|---|
| setup slack | 798.82 ns | slow corner, cmp and rst_n against their 200 ns input delay |
| hold slack | 0.18 ns | fast corner, a register to itself (half) |
| route violations | 0 | 24 after the router's first pass, 0 after the third |
| cells (fillers excluded) | 127 | 20 `sg13g2_dfrbpq_1`, 82 logic cells, 5 clock buffers, 20 buffers added by the flow (11 at the ports, 7 by its design repair, 2 `sg13g2_dlygate4sd3_1` for hold) |
| cell area | 1977.7 um² | core 5481.3 um² (76.3 x 71.8 um), die 111.9 x 111.9 um |
| slack-limited period | 201.2 ns | `report_clock_min_period` with the port delays as set |

Synthesis alone gave 104 cells of 1770 um², with 20 flip-flops and no latch. The run time on this machine, with
other work running beside it, was 75 to 108 s of wall time and 90 to 130 s of CPU time (user and system, every
child process). The shortest was `signoff sim` in CI's environment (only `PATH`, `PDK_ROOT`, `PYTHON_EXE`,
`FLOW_HOME`, an empty `HOME` and `LANG`). About a third of it is ORFS's Makefile being read again at each step.

### Period sweep

The same flow at shorter periods (outside CI), with the port delays kept at 0.2 of the period:

    build/venv/bin/python flow/run.py --period P --work build/flow-sweep/pP

| period, ns | setup slack, ns | hold slack, ns | route violations |
|---|---|---|---|
| 4 | 1.64 | 0.18 | 0 |
| 2.5 | 0.61 | 0.18 | 0 |
| 2 | 0.32 | 0.18 | 0 |
| 1.8 | 0.19 | 0.17 | 0 |
| 1.6 | 0.05 | 0.18 | 0 |
| 1.5 | -0.03 | 0.18 | 0 |
| 1.3 | -0.18 | 0.04 | 0 |

The worst setup slack reaches zero between 1.5 and 1.6 ns (about 1.54 ns by interpolation), at the slow corner on
a register-to-register path from the slot counter (`cnt`) to the code register. The 1 MHz clock is about 650 times
longer.

## Hazards

- The stock flow does not stop on violations left by the detailed router. With the router held to one iteration
  (`DETAILED_ROUTE_END_ITERATION=1`, on a copy of the work folder) the step ended with exit 0 and 2 shorts in
  `5_route_drc.rpt`, so the script reads the count itself. Each entry of that report begins with
  `violation type:`, and that run's 2 entries matched the log.
- ORFS writes into the folder that make runs in. The script runs make in the work folder with
  `-f $FLOW_HOME/Makefile`, so nothing is written under `$FLOW_HOME`.
- `FASTROUTE_TCL` is sourced in the floorplan step and kept in the database, so global routing's log names only
  the platform's `setRC.tcl`. The derated resources in its table (about 34 % less on Metal2 to Metal5) show it.

## Design failures

None. The first run closed at 1 MHz with both slacks positive and no route violation.
