Design review
=============

Every fault found in the reviews of the plan, of the first whole circuit, of the core-loop change and of the
specification as built, with the fix and the test or run that covers it. A row named in the last column is a sign-off row of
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
