Design review
=============

The column plan was reviewed before any circuit existed, by reviewers who had
only the specification, the locked limits and the plan. Every finding was
worked by hand from the kit's models and Liberty files, so its figures were
estimates until a bench measured them. The plan was fixed before design began.
The table keeps each finding, the fix, and the test or run that covers it.
"Runs" says whether that test exists and runs now.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs
   * - DR1
     - ISFET gate-drain tunnelling with the drain precharged to VDD and FG near
       0.3 V leaks 2.5 to 3.7 pA at ff, 70 C, which moves FG 2.3 to 3.4 mV in
       20 us against 0.3 mV.
     - high
     - Cascode MC holds COL near VRST. The ISFET is 1u/4u so that VRST, and
       with it the gate-to-channel tunnelling, stays low (about 0.1 V at ff).
     - droop bench, row fg_droop at ff, 70 C; prints the FG leakage current
     - yes
   * - DR2
     - Without a cascode, FG follows N0 through C_gd (2 to 6% of a 0.5 V swing)
       and the slow-corner sensitivity falls to 90 to 109 mV/pH.
     - high
     - Same cascode MC, so the drain seen by FG does not swing.
     - rows sensitivity and column_step at every corner
     - yes
   * - DR3
     - FGRST straight from the bench froze FG at an arbitrary phase of N0.
     - high
     - column_ctrl takes FGRST as a request and releases RST at cycle 96; the
       codes integrated under reset are not flagged valid.
     - Icarus test, FGRST requests in every 8-cycle slot; column bench
     - yes
   * - DR4
     - A minimum MN2 injects about 8 mV onto FG at ff.
     - medium
     - A 40 fF MIM capacitor on FG (the passivation is set against the sum);
       the sense bench measured 1.4 to 2.4 mV.
     - sense bench prints fg_release_mv at every corner
     - yes
   * - DR5
     - A NAND SR latch behind a StrongARM whose outputs rest low reads 1 at the
       start of every conversion.
     - high
     - Inverters ahead of the NAND latch, or a NOR latch.
     - comparator deck (OUT holds through reset, hold_ok = 1 at all three
       corners with signoff sim; no row, so CI does not run it); column rows
     - yes
   * - DR6
     - A stale "below" decision in the comparator and synchroniser froze the
       count at 0 or 1; a crossing at 254 or 255 arrived after capture.
     - high
     - One comparator clock at cycle 304 with the ramp at VDD, synchroniser
       cleared before cycle 0, capture armed from count 2 through 257 less
       the latency, 255 with no crossing.
     - Icarus test cases: crossing at 0, 255, none, stale decision
     - yes
   * - DR7
     - Logic power of the first plan came to 86 uW, the column to 98 uW.
     - high
     - One ripple count as timebase and count, phase registers clocked every
       8 cycles, gated synchroniser, code captured once.
     - power bench on the synthesised logic as transistors
     - yes
   * - DR8
     - Removing the FG reset's kT/C needs a baseline, which doubled the
       per-conversion variance; one reading came to 0.016 to 0.017 pH.
     - high
     - A reading is one conversion less the mean of 16 after reset; terms are
       referred to N1 through the measured follower gain.
     - noise bench prints each term in mV at N1 and the reading in pH
     - yes
   * - DR9
     - With cap_wcs, 2% coupling and n = 1.4 the slow corner gave 104 mV/pH
       and a 15.8-code step.
     - medium
     - Cascode equalises pixel and replica V_DS; code near 190 at pH 7.
     - rows sensitivity and column_step at ss
     - yes
   * - DR10
     - Follower headroom with slow MOS and bcs passives at 1.08 V, 0 C: N1 at
       0.60 V for code 245 leaves 0.05 to 0.12 V on the sink.
     - medium
     - Follower V_GS + V_DSsat within 0.5 V at ss, 0 C, 1 uA, input 0.6 V
       (the follower deck measured 0.40 V).
     - row headroom_vgs_plus_swept_knee of the follower's own configuration
       at every corner, and the follower deck at the crossings
       (Crossings of the specification's ranges)
     - yes
   * - DR11
     - About 1,500 PSP devices over 3.7 us took 17 to 33 minutes.
     - medium
     - About 700 logic transistors, one conversion after reset, started first.
     - power bench; CI time in the README
     - yes
   * - DR12
     - Two reads exactly 20 us apart sit 160 cycles apart in the conversion.
     - low
     - Read FG 13 conversions (20.8 us) apart at the same cycle.
     - droop bench
     - yes

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs
   * - R2.1
     - A ripple count can be captured mid-ripple (127 seen as 120 or 0), and a
       flow clock defined on CLK alone leaves the later stages, the phase
       registers and the capture unconstrained.
     - high
     - The code is captured on the falling CLK edge, once the ripple has
       settled. Generated clocks for every ripple stage and a flow that fails
       on an unconstrained endpoint come with the flow.
     - flow rows (not built yet, listed in signoff/pending)
     - no
   * - R2.2
     - Discarding one conversion after an FG reset leaves a second code that
       was integrated partly under reset.
     - medium
     - VALID stays low from the request through the second cycle 264 after
       the release.
     - Icarus test, valid suppression after every request phase
     - yes
   * - R2.3
     - A 16-conversion baseline outlasts the 20 us droop window, and droop was
       missing from the error budget.
     - medium
     - The droop bench measured 0.017 mV in 20.8 us at ff, 70 C (signoff
       run, schematic), under 0.001 pH over a 16-conversion baseline, so the
       16-conversion baseline stays. Droop goes into the error budget with
       the valid reading time after reset.
     - droop bench; error budget (not built yet, listed)
     - partly

Review of the first built column
--------------------------------

The built column was reviewed against its own runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs
   * - R3.1
     - The ramp follower starts one V_GS below VDD, where the PMOS input pair
       has too little V_SG: 4 to 6 wrong 1 mV decisions of 8 near the top of
       the window at tt and ff, and none finished above 0.55 V at ss.
     - high
     - An NMOS input pair on the p nodes with always-on PMOS charge paths, so
       the comparator decides from 0.41 V at ss to 1.05 V at ff.
     - project row comparator_errors at the ramp levels of codes 10, 128 and
       245 at every corner (listed as pending with the drawn cell's figures,
       see R4.6); the comparator's own configuration; crossings
     - yes
   * - R3.2
     - The code window had no input range or yield; a pixel 2 sigma off its
       replica moves its code by about 15%.
     - medium
     - The sense bench turns each sample into codes through the ramp and both
       followers; the ramp capacitor went to 12.3u so that the window holds
       the spread.
     - stretch rows reset_code_spread and code_window_yield on the 30-sample
       run; make window-yield at 300 samples
     - yes
   * - R3.3
     - CI took 37 to 40 minutes, and the configurations ran one after
       another, so the drawn cells' runs would wait for the power bench.
     - medium
     - Every configuration starts at once. The power bench is unchanged,
       because its 1,666 logic transistors set its time.
     - CI wall time in the README
     - yes
   * - R3.4
     - The noise bench read C0, C_hold and the comparator's input device by
       instance name, and the follower deck probed a device instance; the
       extracted netlists rename both.
     - medium
     - Capacitances come from AC runs at N1 and VRAMP, device sizes from the
       schematic, and the follower's sink knee from node voltages.
     - row noise on the extracted netlists
     - yes
   * - R3.5
     - The ripple capture window is about 0.2 ns short in the slow Liberty
       with the 5% derate once clock-tree buffers sit on the ripple nets.
     - high
     - Bits 0 to 2 ripple and bits 3 to 5 count 8-cycle slots synchronously
       with the phase registers, with the modulo-5 stage on the same slot
       edge through a gated clock, so every count bit settles within four
       register stages (2.15 ns summed from the slow Liberty with the derate,
       against 2.91 ns required). hrst_b and fgrst_req are clocks in the SDC,
       fgrst_req in an asynchronous group.
     - rows flow_violations, flow_setup and flow_hold (the flow bench)
     - yes
   * - R3.6
     - A slip that raises sensitivity passes the sensitivity row, and one
       that the model follows cannot be caught by the model row.
     - medium
     - Fault bias_two_units leaves one of the three I_REP units out, which
       lowers the ss sensitivity below 100 mV/pH. The model bench follows it
       (at ss the model's reset current goes from 27.8 to 18.5 nA and its
       sensitivity from 131.8 to 91.4 mV/pH, against 97.1 on the
       transistors), so the model row stays met at 5.9%, and the sensitivity
       row catches it. Fault hold_cap_as_c0 draws C_hold at C0's size in both
       schematic and layout, which LVS accepts; the integrator's step row
       catches it at ss (252 mV against at least 300).
     - row sensitivity under bias_two_units; integrated_step under
       hold_cap_as_c0; the model bench's output under the first, recorded
       here and in the README (signoff sim of the model bench at ss on a
       patched copy)
     - yes

Findings met while building the model, the logic flow and the budget
--------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs
   * - R4.1
     - The FG falls 1.4 mV/ms at tt (0.5 at ss, 0.23 at ff), linearly, so a
       reading drifts from its baseline by its own rms noise within about
       0.1 ms of the release at tt. The droop row (20 us at ff) does not see
       it.
     - high
     - The datasheet states the valid reading time at each corner; the leak
       path is not yet split out, and no circuit change has been made.
     - make budget (valid_reading_us)
     - yes
   * - R4.2
     - The repair proposed under R3.5 (the modulo-5 stage clocked from a
       gated clk at count 63) moves the high bits before the phase clock at
       the 64-cycle edges, so gate_window would be wrong at cycle 256.
     - high
     - The modulo-5 stage is clocked on the slot edge, with the phase
       registers.
     - make test-logic and the logic bench
     - yes
   * - R4.3
     - The clock-tree builder put ten delay buffers (1.0 ns) ahead of the
       count to balance it against the gated comparator clocks, which
       delays both the count and the code latches' clock;
       -delay_buffer_derate 0 is ignored by this OpenROAD build.
     - high
     - The tree is built with -no_insertion_delay.
     - rows flow_setup and flow_hold
     - yes
   * - R4.4
     - The model's codes sat 9, 3 and 13 above the transistors' (tt, ss, ff)
       because N1's equation had no switch charge.
     - low
     - Four switch steps, each measured by a block run, enter the model at
       the phase edges; the codes now sit 4, 7 and 2 below, because the
       pixel run reads a reset current 1.8% below the column's.
     - row model_sensitivity (sensitivity only); codes printed by the model
       bench
     - yes
   * - R4.5
     - One LSB referred to N1 is 2.0 mV (the ramp levels of codes 10 and 245
       through the follower's gain of 0.88), not the plan's 1.75 mV, which
       is the LSB at the follower outputs.
     - low
     - None needed; the noise budget takes the LSB from its own runs.
     - noise bench (lsb_mv)
     - yes
   * - R4.6
     - The column's comparator deck stepped its +-1 mV pattern 2 ns before
       each clock edge through a source of about 2.3 ns, so the inputs still
       had the old sign at the edge; its errors measured kickback, not
       decisions.
     - medium
     - Each step comes 0.3 ns after the previous edge, and the deck prints
       the smallest settled difference at an edge.
     - project row comparator_errors (0 / 0 / 1 with the drawn cell, listed
       in signoff/pending)
     - yes

Review of the built specification
---------------------------------

With every row of the specification met, the column was reviewed once more
against its clean-clone run, against cases run outside the project, and by one
reviewer who read the plan for the hold and the last two layouts. The hold
figures below are from the hold bench on the extracted cells unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs
   * - R5.1
     - The FG did not keep a pH change: 1 ms after a 0.25 pH step it had
       kept 0.53 and 1.39 of the two signs at tt and 0.007 and 0.096 at ff,
       70 C, from the 1u/4u ISFET's gate current (about 0.12 pA) and MN2's
       pull back to VRST (0.34 ms at ff). The droop row saw neither.
     - high
     - 4u/1u ISFET (two 2u/1u halves), a source floor of three PMOS diodes
       from VDD that lifts FG to 0.33 V at ff only, and the replica's gate
       taken 117 to 134 mV below its drain. Kept 0.97 to 1.01 at tt, 0.98 to
       1.01 at ss and 0.96 to 0.98 at ff.
     - hold bench, rows hold_retained_low and hold_retained_high at every
       corner
     - yes
   * - R5.2
     - The valid reading time came from the droop at constant pH, so at ff
       it missed MN2's decay.
     - medium
     - The error budget takes drift and decay (both signs) from the hold
       bench and solves for the time at which the worse sign moves a reading
       by its rms noise.
     - make budget (model/budget.py), the datasheet
     - yes
   * - R5.3
     - A shorter, wider ISFET desaturates at ff, because the cascode copy put
       the pixel's V_DS at its own V_GS (about 3.4 U_T).
     - high
     - The level shift MSH puts the replica's drain, and with it COL, 117 to
       134 mV above its gate, so both ISFETs run near 0.2 V at ff, 70 C.
     - sensitivity and column_step rows at ff; pixel_replica current_ratio
     - yes
   * - R5.4
     - A lower V_GS also lowers FG at ff and turns MN2 further on (FG at
       44 mV at ff with the 4u/1u ISFET alone).
     - high
     - The floor sets the FG level at ff, and fg_droop and the hold rows are
       judged on the final pair.
     - rows fg_droop, hold_retained_low and hold_retained_high
     - yes
   * - R5.5
     - Raising the FG level costs headroom at ss.
     - medium
     - The floor lifts nothing at ss (6 mV), and the shorter ISFET's lower
       V_GS gives back 44 mV of the 105 mV level shift, so COL sits 61 mV
       higher at ss than before. N0 - COL at code 245 is 157 mV at ss, but
       15 mV at ss with bcs passives and 1.08 V, -12 mV at ff, 1.32 V, 70 C
       and negative at ff, 1.08 V, 70 C, against 150 mV; listed in
       signoff/pending. N0 falls 1.53 times as far as N1 before the
       sample; C0 at five times C_hold met the budget but raised the
       comparator's wrong decisions through kickback on the smaller hold
       node, and was not kept (Design failures).
     - sense bench (n0_col_245_mv) at the corners and the crossings
     - yes
   * - R5.6
     - A one-sided step hid the drift against the decay, and a +3 sigma MN2
       leaks about eight times more.
     - medium
     - Steps of both signs; net FG current 2 to 12 fA; MN2 off with FG at
       0.33 V at ff holds FG for about 40 ms at +3 sigma.
     - hold bench
     - yes
   * - R5.7
     - No hold on sg13_lv serves a whole flow: 1 s within one reading's noise
       needs about 11 aA and a 30 s time constant.
     - high
     - The datasheet states the valid reading time per corner from the hold
       bench and that a flow is read in windows of a few ms after a reset.
     - the datasheet; make budget
     - yes
   * - R5.8
     - ngspice's default gmin hides or invents a floating node's leak.
     - medium
     - Every deck in which FG floats sets gmin far below the default, with
       its reason: the hold, droop, sense, column and power decks at 1e-16 S
       and the model bench's FG leak run at 1e-20 S. The droop, sense and
       column decks read the same figures with it as with the default.
     - hold, droop, sense, column and power benches; model bench
     - yes
   * - R5.9
     - make typical failed on a fresh clone, because it did not build the
       drawn cells that the models configuration simulates.
     - medium
     - The target builds the layouts, and make test runs it beside the
       configurations, so CI runs both README commands.
     - .ci/run (make test)
     - yes

Review of the bank-mode plan
----------------------------

The plan for a bank of 64 columns that share one ramp, one count and one
sequencer was reviewed against the built column (its clean-clone run) and by
one reviewer who read the specification, the built column and the plan, and
worked its cases by hand. The bank as built answers each finding as below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs
   * - R6.1
     - The comparator decides a 1 mV input within 2.03 ns at ss, so a
       decision can land near the falling edge. A Gray code decoded from the
       ripple count passes through 126, 124, 120 and 64 between 127 and 128,
       so a capture latch closing then reads up to 64 codes off.
     - high
     - bank_ctrl drives the count bus from a register of Gray bits clocked
       on the falling edge, so each line changes once a count and a latch
       that closes while it moves reads one of two neighbouring counts. The
       model's comparator answers after a delay that grows with
       ln(1/overdrive), fitted at each corner. The standalone column keeps
       its synchronised capture.
     - logic bench (answers swept across the falling edge at 63/64, 127/128
       and 255, near and far capture); flow rows with the bus timed to the
       farthest capture latch; planted fault bus_rising_edge
     - yes
   * - R6.2
     - A PMOS I_REP unit at 10 nA moves 2% per mV of source drop, and a rail
       fed from one end drops several mV at the far column. The undecided
       comparators draw about 2 mA while the clock is high, and a
       hold-to-ramp ground difference reaches the comparator input.
     - high
     - Each column keeps its own bias cell, fed at IREF by a 1 uA copy from
       the bank's reference (bias_ref), so I_REP and the sinks are made
       against the column's own rails and only a current crosses the bank.
       C0, C_hold, C_ramp and the follower sinks return to a quiet analog
       ground. The column bench runs at the far end of the rails.
     - ramp-line bench (far against near column current, phase edges);
       column bench; crosstalk bench
     - yes
   * - R6.3
     - The bus carries eight bits of a nine-bit count, and a column that
       crosses late or never would wrap to a low code.
     - medium
     - The bus holds Gray(255) from count 255 until the code is copied.
     - logic bench cases: a crossing at 0, at 255 and none, near and far
     - yes
   * - R6.4
     - Two transistor columns in the bank bench, and a shared-part power run
       with the count's 1,672 transistors, would double the longest CI run.
     - medium
     - One column on transistors carries the locked column rows. The
       crosstalk deck is two conversions. The power bench runs a column
       slice with only its capture as kit transistors, and takes the shared
       logic's power from OpenSTA on the routed bank_ctrl.
     - CI wall time and the longest run in the README
     - yes
   * - R6.5
     - The model's codes sat 10, 17 and 6 below the transistors' at tt, ss
       and ff, and the cause was not known.
     - medium
     - Found in the sense bench, not the model: it started with N0
       discharged, its first precharge kicked VRST by 17 mV, and the release
       froze FG 3 mV above the settled VRST, so the pixel ran 6% above its
       reset current (Design failures). The bench now starts precharged.
       The model also takes the pixel current's fall with N0 from a block
       run. Its steps are judged within 2 codes and its codes within 3.
     - model bench rows model_sensitivity, model_steps and model_codes
     - yes
