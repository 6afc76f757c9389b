Design review
=============

Every fault found in the reviews of the plan, of the first whole circuit, of the core-loop change, of the
specification as built, of the drawn front end and of the plans beyond the specification, with the fix and the test or run that covers it. A row named in the last column is a sign-off row of
``signoff/transresistor.toml`` (or of the drawn blocks' own configurations); its figures at every corner are in the
README's results table, and what is still unmet stands in ``signoff/pending``. Severity: *serious* breaks a binding
row or the technique, *moderate* costs margin or hides a fault, *minor* is style or bookkeeping.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1. A PMOS common gate in the input branch ties the input current to VDD (``psrr`` at every corner).
     - serious
     - The photodiode node is held at the low-impedance terminal of a ground-referenced device, and since D1 by
       the node regulator itself.
     - Rows ``psrr`` and ``pd_follow``.
   * - R2. The input-branch stack does not fit at 1.08 V, ss, 0 °C; the DAC's current droops with the photocurrent.
     - serious
     - Stack budgeted in ``doc/notes/core-loop.md`` (margins beyond VDsat at 20 uA, code 63, ss and ff at 1.08 V);
       the held node removes the droop and the DAC's cascode (C4).
     - Row ``dac_droop``; crossings in ``doc/notes/crossings.md``.
   * - R3. A fixed vref against a dark level that moves beyond the trim range.
     - serious
     - No threshold in V_0 (the follower has the pair's type, length and finger width). I_fix and ILSB still come
       from the beta multiplier; the replica derivation of the plan was not built because the rows hold without it.
     - Rows ``dark_mid`` and ``trim_margin``.
   * - R4. The offset budget exceeds ±10 mV, and the half-LSB cell had no port.
     - serious
     - Half-LSB cell on ``dh`` and ``half``; comparator sigma budgeted at 1.7 mV; LSB at most 2.5 mV.
     - Rows ``offset_cal``, ``comp_offset``, ``lsb``.
   * - R5. ``cal_cycles`` read the logic's fixed schedule.
     - moderate
     - Counted to the later of ``done`` and vout settled within ±1 mV; the first strobe's distance from the bias's
       settling is printed.
     - Rows ``cal_cycles`` and ``strobe_margin``.
   * - R6. ``bias_startup`` passed when the bias never started.
     - serious
     - The bench prints the end current and the start-up branch's end current.
     - Rows ``bias_startup``, ``ibias_end``, ``startup_end``; fault ``startup_cut`` must fail ``ibias_end``.
   * - R7. The search visits states that no bench checks; its slots were too short.
     - serious
     - I_fix keeps the dark states alive; slots from the measured dark settling.
     - Rows ``bandwidth_dark``, ``phase_margin_dark``, ``slot_settle``, ``cal_cycles``.
   * - R8. CI time could pass the 30-minute aim.
     - moderate
     - Whole-circuit runs at 90 us simulated with only the needed nodes saved; faults on short benches. The
       comparator's trip ramp cut to 70 strobes after a run of 2104 s, and the configurations run side by side.
       When the model, logic and flow benches came in, the ramp was cut to 36 strobes at a 10 ns step limit and
       the whole-circuit runs took a 50 ns step limit.
     - CI wall time printed by ``.ci/run`` (1706 s at b780a85; 1247 s at 23ed8eb and 1338 s at c8cd94b with every
       row built), and CPU by bench in ``doc/notes/ci-time.md``.
   * - R9. Short benches held code 32 only.
     - moderate
     - ``{code}`` is a deck parameter set through kit buffers.
     - Rows of R3, R7 and case 2 below.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1. A triode at tens of mV, a 200 mV output and no threshold in V_0 cannot all hold at once.
     - serious
     - One topology: constant ~70 mV triode VDS held by the feedback device, the pair's gate taken to vout by a
       follower of the pair's type and length. The across-the-triode option was not built.
     - Rows ``dark_mid``, ``linearity``, ``function``.
   * - 2. Linearity is judged at code 32, but calibrated parts work anywhere from code 3 to 60.
     - serious
     - Own rows at codes 3 and 60 with the locked limits.
     - Rows ``linearity_codes``, ``psrr_codes``, ``noise_codes``, ``phase_margin_codes``.

Review of the first whole circuit
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1. The only loop lay in the output branch; the node was held open-loop (Rin 2-5 kOhm) and fell with the
       photocurrent.
     - serious
     - Regulated common gate: ``Xma`` senses the node and drives ``Xmcg``'s gate (``doc/notes/core-loop.md``).
     - Rows ``rin``, ``node_margin``, ``node_margin_dark``, ``node_margin_codes``; ``phase_margin`` stays on the
       transfer loop.
   * - D2. ``compos`` drove ``inp`` unlike the circuit, so ``comp_offset`` and the kick measured another circuit.
     - serious
     - ``compos`` drives ``inp`` from a copy of the core's follower and sink with the ADC load; the comparator
       isolates each gate of its pair behind 39 kOhm with 6 pF, so both see like sources; its reset leaves no
       supply-coupled charge; the bench's step control was mended at its cause (``doc/notes/comparator.md``).
     - Rows ``comp_kick`` (differential kick at the decision, every sample), ``comp_trip`` (mean trip point) and
       ``comp_offset`` (its sigma), ten samples at each corner, every sample with a value.
   * - D3. ``phase_margin_dark`` at code 0 was not a phase margin (T's phase rose past 180°).
     - serious
     - Explained: a right-half-plane pole of the circuit as opened, from the follower's negative input conductance
       on the high-resistance loop node (``doc/notes/loop-phase-wrap.md``). The follower's gate is now on the far
       side of the cut and the pair stays in triode in the dark.
     - Row ``phase_margin_dark``; closed-loop step rows ``step_overshoot`` and ``step_settle``.
   * - D4. Dark settling missed its slot at slow, low supply and hot.
     - serious
     - Faster dark states (I_fix on its own line, the follower's sink on its own diode).
     - Rows ``slot_settle`` and ``slot_settle_hot`` (ss at 85 °C).
   * - D5. The bias tracked VDD (0.5 %/%), and the start-up branch stayed on at fast and cold.
     - serious
     - Cascoded beta multiplier and a weaker, longer pull-up (``doc/notes/bias-supply.md``).
     - Rows ``bias_supply_sens`` and ``startup_end``; crossings.
   * - D6. The DAC's current drooped at ff and hot beyond its row; ``linearity_codes`` and ``comp_offset`` were
       open.
     - serious
     - The held node (D1) and the DAC without its cascode; the comparator's latch at twice the area and its
       reset switches at four times, from a per-sample fit of its offset to each device's threshold shift
       (``doc/notes/comparator.md``).
     - Rows ``dac_droop``, ``linearity_codes``, ``comp_offset``; crossings (``doc/notes/crossings.md``).

Review of the core-loop change
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1. A loop that returns current through the mirror cannot reach the Rin budget while the pair sets the
       transfer (Rt/Rin = gm_cg·Rt_fwd, about 2.6).
     - serious
     - Not taken: the node voltage is sensed by a gain stage, which divides Rin by its own gain.
     - Row ``rin``; ``linearity`` and ``function`` unchanged.
   * - C2. With 10 pF at the node and a crossing that moves 4.7× between states, no node that follows the pair's
       current can hold the dominant pole.
     - serious
     - ``Xcc`` (3 pF) on ``amp``, whose resistance is set by a fixed 0.45 uA.
     - Rows ``node_margin``, ``node_margin_dark``, ``node_margin_codes``.
   * - C3. The new loop's noise, with no room left at code 60.
     - moderate
     - The regulator reaches the input only through the node's conductance; I_fix kept saturated for that.
     - Rows ``noise`` and ``noise_codes``.
   * - C4. The input stack at ss, 1.08 V, 85 °C with the node held still.
     - serious
     - The DAC without its cascode; a wide input device; I_fix at W/L 6.
     - Rows ``dac_droop``, ``linearity_codes``; margins in ``doc/notes/core-loop.md``; crossings.
   * - C5. Supply paths of the new loop.
     - serious
     - The loop holds the node's voltage, not only the input device's current.
     - Rows ``psrr`` and ``pd_follow``.

Lesser points
-------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The review table was a Markdown file under ``docs/``.
     - minor
     - This file; documents under ``doc/``.
     - Read.
   * - Files opened with port and timing summaries and long comments.
     - minor
     - Headers removed, capital section comments, short labels; ports in tables in the README.
     - The whole sign-off after the change (README's results); the files themselves only by reading.
   * - Comments no longer matched the operating point (Rt, Ib, the follower's current, the start-up end current,
       the DAC's gate line).
     - minor
     - Rewritten with the blocks.
     - By reading only; no check compares a comment with an operating point.
   * - ``Mcg`` kept only 46 mV beyond VDsat at ss, code 60, 20 uA.
     - moderate
     - Wide input device under the regulator: 60 mV at ss, 1.08 V, 0 °C, code 63, 20 uA.
     - ``doc/notes/core-loop.md``.
   * - Every strobe fell 1 us after a ripple edge, so one ripple phase only was tested.
     - moderate
     - Own row with the ripple shifted by half a period.
     - Row ``offset_cal_ripple`` (tt, the same ten samples).
   * - ``tr_trimdac``'s 63 cells read like a script's output without one.
     - minor
     - ``ip/tr_trimdac_gen.py`` types them; the netlist says so.
     - Read.

Review of the specification built
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1. The search took its MSB decision while the trim DAC's gate line still crept: held at code 32 from
       power-up, the dark level at the first strobe (32 us) lay 2.79 mV (1.4 LSB) below its settled value at
       ss, 1.08 V, 85 °C, so a part near the MSB boundary could take the wrong MSB.
     - serious
     - Sixteen reference diodes fed 1.96 uA in place of four fed 0.49 uA: four times the gm on the line for about
       a fifth more gate capacitance, ILSB unchanged (``doc/notes/calibration-timing.md``). The same held-reset
       case now reads 0.0003 mV. Bias start-up rerun at ss and at the crossings (``doc/notes/crossings.md``).
     - Rows ``dac_settle`` and ``dac_settle_hot`` (ss at 85 °C), ``offset_cal_hot``; ``bias_startup``. In the CI
       run of c8d2bee the first strobe comes 13 to 16 cycles after the DAC has settled (14 at ss, 85 °C).
   * - F2. ``strobe_margin`` timed the multiplier's ``rb`` node and ``bias_startup`` the bias leg's current, so
       neither saw F1, and ``offset_raw`` was read while the line crept.
     - moderate
     - The frontend bench reads the DAC's gate line: within UT·ln(1 + 1/128) of its end value it holds the DAC's
       current within 1/4 LSB at code 32 in any region of operation. The raw-offset window is checked against the
       same settling. The new row read -15 cycles on the design before the fix at ss, 1.08 V, 85 °C.
     - Rows ``dac_settle``, ``raw_settle`` and their hot versions; the run on the earlier design in
       ``doc/notes/calibration-timing.md``.
   * - Every strobe fell exactly 2 us after a ripple edge, whatever ``rip_delay`` of 0 or 5 us.
     - moderate
     - Ripple phases that put an edge 48 ns (rising at the first strobe) or 23 ns (falling) before every strobe.
     - Row ``offset_cal_edge`` (tt, five mismatch samples a phase); ``offset_cal_ripple`` kept.
   * - The small-signal, dc and short transient benches ran with the comparator's SR latch at its metastable
       point, which draws 29 to 96 uA of crowbar current.
     - moderate
     - A ``.nodeset`` on the latch does not survive ngspice's gmin stepping (the operating point still shows
       both outputs at 0.585 V), so the fixture holds the strobe high instead: the comparator has decided at the
       operating point. The dc bench keeps the strobe low, because with it high its operating points at codes 60
       and 63 at ss land on a second solution that a transient leaves within 20 us.
     - ac, noise, psrr, step, settle, supply, loop and the dc sweep of biasstart from the fixture; the figures that
       moved are listed in ``doc/notes/supply-metastable.md``.
   * - ``model_gain`` compared the fitted transfer with the sweep it was fitted to (0.007 %, a residual).
     - moderate
     - The model's static part is fitted to the blocks apart and its gain is compared with ``tr_top``'s
       transistors on a record of fast photocurrent steps at codes 3, 60 and the searched code
       (``doc/notes/model.md``).
     - Row ``model_gain``: 1.07 / 1.48 / 0.85 % at tt / ss / ff in the CI run of c8d2bee.
   * - The common-centroid output pair is one device split in two; the matching that sets the dark level is the
       pair against the follower and Mcs against its vbd diode, which sits in the bias at another L.
     - minor
     - Not taken in this change, because the core is not redrawn. The dark level is trimmed, and the raw
       offset's spread over the samples is reported by ``offset_raw``.
     - Row ``offset_raw`` (reported); ``trim_margin``.
   * - ``tr_bias`` and ``tr_comp`` were schematics with estimated wire loads, so no run had seen the whole front
       end from its layouts.
     - moderate
     - Both drawn by klayout.db scripts with the plan's matching (``doc/notes/bias-layout.md``,
       ``doc/notes/comp-layout.md``); their wire loads left the schematics, and every block of the models
       configuration is now extracted.
     - ``signoff/tr_bias.toml`` and ``signoff/tr_comp.toml`` (DRC, LVS, extraction, own rows, one fault each);
       every row of ``signoff/transresistor.toml``. All five configurations ended in SIGNOFF PASS in the CI run
       of c8d2bee, with every fault caught.

Review of the drawn front end
-----------------------------

The eight ends of the specification's ranges (ss and ff at 1.08 and 1.32 V and at 0 and 85 °C) were not all run
before this review. ``make crossings`` now runs every bench nominal at those ends, at typical's supply and
temperature ends and at the passives' opposite extremes, with every block extracted (``doc/notes/crossings.md``).

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1. The output span fell below the function row's 200 mV at fast process and 0 °C: 198.0 mV at 1.08 V and
       200.0 mV at 1.32 V (dc, extracted), with about 1.7 mV sigma of mismatch.
     - serious
     - The triode pair's fingers (and the follower's with them) went from 5 to 4.35 um at L 8, 12 % more Rt. Mp3
       went from W 2.4 to 1.8 so the transfer stays straight, and vref from 0.1455 to 0.159 V, midway in LSB
       between the lowest and highest dark levels over the ranges (``doc/notes/whole-range-span.md``). The span
       reads 220.3 mV at ff/1.08 V/0 °C and 222.7 mV at ff/1.32 V/0 °C, nominal.
     - Own rows ``span_fast_cold`` and ``span_fast_cold_high`` (at least 210 mV over ten mismatch samples):
       217.3 to 222.4 mV and 219.6 to 224.8 mV in the CI run of fec7c9f; ``function``, ``lsb``, ``dark_mid``,
       ``linearity``, ``dac_droop`` at every end in the crossings run.
   * - G2. The fixture's strobe-high operating point is a second solution on the schematics at ss, code 63,
       dark; ac, loop and step linearised around a state the product never holds.
     - moderate
     - Every fixture bench compares its operating point with the end of a 20 us transient from it, once a corner,
       in the bench's most exposed state (``bench/state.spice``, ``doc/notes/fixture-state.md``). On the drawn
       blocks, extracted, the operating point is the settled state (at most 0.018 mV apart over every end); on the
       schematics at ss the check reads 1.66 mV in ac and step (12 mV before the Rt change) and fails, so a
       schematic run there is caught, not trusted. A
       ``.nodeset`` from the settled state was tried and did not hold the schematic's operating point.
     - Rows ``state_ac``, ``state_loop``, ``state_step``, ``state_dc``, ``state_noise``, ``state_psrr``,
       ``state_supply``, ``state_biasstart`` and ``state_model``, at most 1 mV. The code-63 rows at ss read the
       same before and after on the extracted blocks (``doc/notes/fixture-state.md``).
   * - G3. ``compos`` strobed every 1 us, but the logic strobes 1 us in each 5 us slot; behind 39 kohm and 6 pF
       the gates had not recovered from the reset kick, so the trip point carried about 0.5 mV of the bench's
       making.
     - moderate
     - ``compos`` finds the trip point as the logic does, a binary search of seven decisions at the logic's
       cadence, each step moving the follower's gate by half the last (``doc/notes/comparator.md``). The isolation
       was rechecked on the new figures: with 3 pF the kick doubles past its row, and without isolation it is
       2.7 to 4.8 mV, so the 39 kohm and 6 pF stay.
     - Rows ``comp_trip``, ``comp_offset``, ``comp_kick``: 0.12 to 0.21 mV (mean), 0.51 to 0.57 mV (sigma) and
       at most 0.23 mV in the CI run of fec7c9f (before and after in ``doc/notes/comparator.md``);
       ``comp_trip_alone`` by the same search.
   * - G4. ``model_gain`` mostly measured settling inside a best-fit slope, with the model's poles fitted on the
       deck of the compared transient, so a static gain error of a few percent could hide behind lag.
     - moderate
     - The static part is fitted on the core with its DAC at code 32 and judged on settled levels of the whole
       circuit at codes 3, 60 and the searched code; the dynamics are fitted on the core alone with its output
       loads and judged as normalised step responses (``doc/notes/model.md``).
     - Row ``model_gain`` (settled levels, 0.008 to 0.015 % in the CI run of fec7c9f) and own rows
       ``model_track`` (1.66 to 2.19 %) and ``model_track_hot`` (2.42 % at ss, 1.08 V, 85 °C, where it read
       3.04 % before the model took the follower's fall slew); the planted fault ``model_rt_scale`` (the model's
       transresistance times 1.04) fails ``model_gain`` with 4.00 to 4.01 %.
   * - G5. Bias start-up took 9.50 us of 10 at ff/1.08 V/85 °C, a corner no run of CI held, and was never run
       with mismatch.
     - serious
     - A 37 fF cap from vdd to the start-up node lifts it with the supply ramp, so the injection starts with VDD,
       and the cascode leg Xl6 went to W 3 / L 16 so vcn no longer dips below vss
       (``doc/notes/bias-startup-ends.md``). At most 6.97 us over every end, nominal.
     - Own row ``bias_startup_fast_hot`` (at most 8 us over ten samples at ff/1.08 V/85 °C, both ramps): 7.06 us
       at worst in the CI run of fec7c9f; ``bias_startup``, ``ibias_end``, ``startup_end`` at every end in the
       crossings run.
   * - The gp diode Xp2 sat at L 16 against its legs' L 32, in a row ~50 um from theirs; the vbp diode was
       interdigitated with gp legs it does not mirror; the bias's rows were left-aligned and half the block empty.
     - minor
     - The bias is redrawn with its rows centred on one axis, Xbp in a group with its own legs and the serpentine
       folded (45,943 um² against 59,106). Xp2 stays at L 16, centred between its legs' rows: at L 32 the
       start-up misses its own row (two attempts in ``doc/notes/bias-startup-ends.md``).
     - ``signoff/tr_bias.toml`` (DRC, LVS, extraction, ``bias_end``, ``bias_sens``); Xp2's length is listed in
       ``signoff/pending``.
   * - The comparator's latch and reset twins (Xm3 to Xm6, Xs1 to Xs4) were mirror images, so each pair had
       opposite source-drain directions.
     - minor
     - Drawn translated, in one orientation (``doc/notes/comp-layout.md``).
     - ``comp_offset_alone``: 0.70869 mV before, 0.70871 mV after; ``comp_trip_alone`` 0.012 to 0.018 mV both.
   * - The crossings run after the Rt change put ``noise_codes`` at 19.03 pA/rtHz at slow MOS, 1.08 V, 0 °C with
       best-case passives (4.9 % of margin), an end that ``at`` on a sign-off corner cannot reach, since the
       passives' corner belongs to the corner.
     - minor
     - Held by a configuration of its own with that one corner (``signoff/ends.toml``), which CI runs with the
       others.
     - Row ``noise_codes_bcs``: 19.03 pA/rtHz in the CI run of fec7c9f.
   * - ``slot_settle`` timed vout, but the comparator decides on its gates behind 39 kohm and 6 pF.
     - minor
     - The settle bench times the difference at the pair's gates, in the same 0.35 mV band
       (``doc/notes/slot-settle.md``); vout's settling is printed beside it.
     - Rows ``slot_settle`` and ``slot_settle_hot``: 1.82 to 3.03 us and 2.75 to 3.08 us in the CI run of
       fec7c9f, 3.15 us at worst over the ends of the ranges.
   * - ``strobe_margin`` still times the multiplier's ``rb`` node and fails only on a dead bias.
     - minor
     - Kept as a dead-bias check; the DAC line's settling before the first strobe is timed by ``dac_settle``.
     - Rows ``strobe_margin`` and ``dac_settle``.
   * - ``comp_trip_alone`` resolved ±0.5 mV in 0.3 mV strobe steps.
     - minor
     - The comparator alone finds its trip point by the same binary search, ten decisions, to 0.08 mV.
     - Row ``comp_trip_alone``.
   * - The datasheet gave code 32's linearity as the product's, left the null's temperature unsaid and gave no
       rst_n release window for the 64-cycle row.
     - moderate
     - Each stated with its condition; ``linearity_stretch_searched`` pending.
     - Read: crossings' ``dark_mid``, ``lsb``; ``linearity_codes``; frontend's release.

Review of the plan for the whole range and power-down
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - P5. The rows of the whole range, the second range and power-down would take CI past 30 minutes
       (``compos`` at the logic's cadence alone about 5,900 CPU s more).
     - moderate
     - ``compos`` searches its trip point in seven decisions (668 CPU s for 30 runs against 2,267 for the ramp);
       the span's own rows come from ``dc``; the frontend's mismatch runs stop at the photocurrent step; the state
       checks run once a bench and corner, nominal.
     - CI wall time and CPU seconds in ``doc/notes/ci-time.md``: 1058 s and 7,455 CPU s for the CI run of
       fec7c9f.
   * - Rt up with vref fixed moves ``dark_mid`` at ff/1.08 V/85 °C from about 15.5 to 18.5 LSB of 20.
     - minor
     - vref re-centred to 0.159 V with the Rt change.
     - Row ``dark_mid``: -13.9 to 14.5 LSB over every end in the crossings run.
   * - A stronger start-up enlarges the overshoot that sets the power-down wake's tail.
     - minor
     - The start-up cap left the overshoot as it was or smaller (ibdac 4.9 mV at worst against 5.8 before,
       ``doc/notes/bias-startup-ends.md``).
     - The wake rows, once power-down is built (``signoff/pending``).
   * - P1 to P4: ambient photocurrent drawn from vdd in power-down, leakage at ff/1.32 V/85 °C, a synchroniser
       that needs a running clock, and a change of range while powered down.
     - serious
     - Not built yet.
     - Listed in ``signoff/pending`` (``power_down``).

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1 to S5: the range-2 input stack's headroom, its supply current, the range-2 rows' CI time, the DAC
       unit's saturation margin at twice ILSB, and range-2 noise.
     - serious
     - Not built yet.
     - Listed in ``signoff/pending`` (``second_range``).
