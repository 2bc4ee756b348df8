Design review
=============

The plan was reviewed before any circuit was designed, by reading the specification and the
plan and working concrete cases through them at the worst corner. Each finding below is a case
that fails, with its severity, the fix that is now in the design, and the test or run that
covers it. A finding whose coverage says "not covered yet" has no test or run in the project
today, and its part stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A sel window one ring period wide always holds a falling edge of fb, so the injected
       edge comes 31 ps early or the next cycle stretches by 31 to 94 ps (tt, N = 16).
     - fatal
     - sel is about T/2 wide. The divider opens it at the ck fall in its last count, and the
       ck rise that the injected edge makes closes it, each edge at least T/8 from both fb edges.
     - div bench: sel_margin_ui (own row div_sel_window, at least 0.125). The loop bench's transistor run counts exactly N output edges in every cycle. With the early clock tap (D5) the margin is 0.214, 0.141 and 0.193 at tt, ss and ff (CI run of commit ac6e757) and 0.153 to 0.230 at the four crossings (doc/notes/crossings.rst).
   * - R2
     - A selb made from sel rises late when sel falls, both NAND outputs are high for an
       inverter delay, and NAND_C cuts a runt into the injected edge.
     - serious
     - sel is made from selb inside gc_dco, so selb rises first, and sel falls after the
       injected edge has left NAND_C.
     - dco bench: window_runts and window_edges_ok through an injection window at every corner and both temperature ends (own rows dco_window_runts and dco_window_edges). The loop bench's transistor run counts exactly N edges a cycle.
   * - R3
     - The aperture detector balances the mux inputs, but NAND_C's pins, rise-time mismatch and
       loads that change only in the compared cycle leave 0.6 to 0.9 ps beyond a 0.15 ps budget.
     - serious
     - fb and ref_inj use the same pin of NAND_A and NAND_B, NAND_C is two half-width NAND2s
       with swapped inputs, band and fine loads are kept off fb, ref_inj copies fb's last stage
       and load, and the residue is measured open loop and budgeted at 0.3 ps.
     - dco bench: residue_ps, open loop, at every corner (own row dco_mux_residue, within 0.3 ps). The loop bench's transistor run measures the period error that it leaves.
   * - R4
     - Ring edges of 40 to 50 ps give 12 mV/ps, so 16 mV of input offset is 1.3 ps sigma and
       the worst of 20 seeds about 2.9 ps. A strobe timed by the divider adds about 1 ps.
     - serious
     - Both inputs pass through identical fast buffers, the sense amplifier is armed before the
       edges and timed by nothing from the divider, and the design target is 1.2 ps.
     - apd bench: 20 fixed seeds at every corner (locked row apd_offset, stretch row apd_offset_budget), with the inputs driven through gc_refbuf and gc_dco's own mux gates. The StrongARM detector gives 0.93 / 1.00 / 1.07 ps worst of 20 seeds at tt / ss / ff (review finding D4). Input swapping is not built and not needed.
   * - R5
     - A 10-bit fine DAC spans only +-4.2 % in the slow bands used at ff, so fine reaches its
       end within a few degrees of the temperature ramp.
     - fatal
     - 12-bit fine DAC, re-centring after ACQ, a half-span rule about mid-code and an LSB of at
       most 2e-4 of f, overlap target 50 %.
     - dco bench: fine_lsb_ppm, fine_monotonic and fine_halfspan_margin_pct about the 4 GHz code at every corner and both temperature ends (own rows). The model bench runs the 0 to 100 °C ramp at every corner (locked rows temp_ramp_slips and temp_ramp_lock).
   * - R6
     - One LSB a decision in TRACK gives a loop gain near 0.86 a cycle and a bandwidth near
       64 MHz at ss, over the 25 MHz row.
     - fatal
     - In MDLL mode the integrator carries 3 fractional bits, so a decision moves 1/8 LSB.
     - model bench: loop_bw_mhz at every corner (locked row loop_bw). gc_loopf carries the 3 fractional bits, and tests/rtl/tb_loopf_trim.sv checks the 1/8 LSB step.
   * - R7
     - An 8-bit trim line's full step (0.5 ps), 2.0 ps of detector offset and the kickback sum
       to 3.7 ps at ss, over the 3 ps row.
     - serious
     - 9-bit trim with a step of at most 0.25 ps at ss, and a budget that holds a full trim
       step, the kickback and the mux residue.
     - dly bench: all 512 codes at every corner (step_max_ps). The loop bench's transistor run measures the period error, and the apd bench the offset.
   * - R8
     - With 3 % frequency error after band search, the phase slips every 32 cycles, any
       64-decision window looks balanced and ACQ exits, and nothing ends the cycle.
     - serious
     - ACQ exits on two successive counts of exactly 64 and no run of over 16 like decisions,
       every state times out, and the fourth retry sets CAL_FAIL.
     - tests/rtl/tb_ctrl.sv; logic bench, case acq_3pct_error (row logic_bench). ACQ also moves fine by the count error, so the loop pulls in from an end band (doc/notes/logic-acq-pull-in.rst).
   * - R9
     - Band search compared its count with N, never counted band 0 and judged CAL_FAIL at mid
       fine, so a band that locks near fine 3400 was declared failed (ss, N = 19).
     - serious
     - Compare with 64, count once more at the band chosen, let end bands go on to ACQ, and set
       CAL_FAIL only when fine rests at an end for 256 cycles.
     - tests/rtl/tb_ctrl.sv; logic bench, cases band_search_end_0 and band_search_end_31 and lock at every N (row logic_bench); model bench, n_unlocked at every corner (locked row lock_all_n).
   * - R10
     - The loop bench through the whole sequence takes 22 to 68 minutes a corner and CI 75 to
       95 minutes, near its limit.
     - serious
     - The loop bench starts in TRACK from presets that it finds itself, every bench sets its
       minutes, and the two-run form serves where the loop exceeds 30 minutes a corner.
     - the loop bench prints its own run time (bench_minutes, 19.4 minutes at tt) and the transistor time a reference cycle (0.43 minutes at tt), and the datasheet records them. A full transistor loop through the 187 cycles of settling would take about 1.5 hours a corner, so the loop bench runs the two-run form.
   * - R11
     - Started at the settled presets, trim moves at most one step in 16 cycles, so a reversed
       trim sign passes the lock test.
     - serious
     - Start trim 8 codes and fine 10 LSB off, run the realignment in the wide gear until two
       reversals, require that trim moved toward its settled value, and open the window after.
     - loop bench: starts fine 10 LSB and trim 8 codes off the presets that it finds, runs the wide gear until two reversals (or rest after one, finding L1), and requires trim to move toward its settled value: at least a code from its start, with its first step pointing there (finding L5). Its locked transistor run checks that both detectors' decisions agree in sign with the e_k that it measures, wherever e_k lies beyond the dither (own row loop_signs, finding E7). The fault trim_sign reverses the realignment sign, and ``make test-rtl`` (tests/rtl/tb_loopf_trim.sv) catches it.
   * - R12
     - A 20 ps reference phase step is absorbed at the next injection, so an agreement figure
       built on it could not fail.
     - minor
     - Agreement is the worst of the phase step, a frequency step of about 8 fine LSB and a
       trim offset of 8 codes released.
     - agree bench: model_error_pct, the worse of a reference phase step and a frequency step of 8 fine LSB, at every corner (locked row model_agreement). The release of a trim offset is not run.

Cases from a second review of the plan
--------------------------------------

A second reading of the plan and the specification found three more cases. Each was checked
against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ACQ accepts fine codes from 25 to 75 % of range, but the half-span rule B/2 + 1.2·D
       assumes fine starts within B/2 of mid-code. With D = 8 % and B = 4 %, fine can lock
       5.5 % from mid at 0 °C and reach its end near 76 °C on the ramp.
     - serious
     - The fine half-span about mid-code must be at least max(B/2 + 1.2·D, 2.4·D) at the band
       in use, so the quarter of the range left at the worst accepted code still covers
       1.2·D. gc_dco's drift is 1.6 to 2.9 %, so the rule asks 4.1 to 7.0 % and the DAC gives
       8.6 to 12.5 %.
     - dco bench: fine_halfspan_margin_pct at every corner and both temperature ends (own row
       dco_fine_halfspan). The model bench runs the 0 to 100 °C ramp at every corner (locked rows temp_ramp_slips and temp_ramp_lock).
   * - S2
     - A model with one edge per reference cycle sees only the injected edge, which carries
       reference-path noise alone, so ring noise that builds over the other N − 1 edges never
       reaches the jitter figure.
     - serious
     - The model must generate all N output edges of every reference cycle, with ring noise
       accumulating from the injected edge, and integrate the phase spectrum of that whole
       sequence.
     - model bench: rj_ps (locked row jitter). The model generates all N edges of every cycle with the ring's noise growing from the injected edge (doc/notes/model-loop.rst).
   * - S3
     - Period error is judged without mismatch, and the mux's own mismatch sits in no budget
       or bench, so a 1.9 ps detector offset and a 1.5 ps loop can pass apart and exceed 3 ps
       together.
     - serious
     - The dco bench measures the mux residue on 10 fixed mismatch seeds, and a goal adds its
       worst change and the worst seeded detector offset to the loop's period error.
     - dco bench: residue_mismatch_ps; goal period_error_budget_ps in
       signoff/gullclock.toml, at most 3 ps.

Findings from the loop runs
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - tt, settling run: trim reverses once and rests, the detector's votes balance within the
       wide gear's limit, and without noise no second reversal comes, so the narrow gear and
       the settled flag never follow.
     - serious
     - 16 wide-gear cycles at rest after a reversal, with the accumulator within L/2, count as
       the gear change (doc/notes/logic-trim-rest.rst).
     - tests/rtl/tb_loopf_trim.sv (rest cases); loop bench settling run
   * - L2
     - tt, settling run: a static master-slave bang-bang flop has 3.4 ps of hysteresis, about
       13 fine LSB of e_k, and the loop settles into a slow limit cycle of 14 LSB.
     - serious
     - gc_bbpd is a TSPC flop with a precharged second stage and no keeper
       (doc/notes/loop-bbpd-hysteresis.rst).
     - loop bench (fine within 2 LSB of its mean in the window)
   * - L3
     - ff, loop bench on another machine: the path-delay run started from the top level's
       operating point, which converged or not with the last bit of the C library's rounding;
       with glibc's FMA code off it reached a point with 3.55 A of supply current and stopped.
       Runs also had time limits in seconds of their own.
     - serious
     - The path-delay run starts from the latches' initial conditions and is measured after
       4.5 ns; no ngspice run in a bench has a time limit in seconds; the settling run may
       continue up to 12 times, a bound by count (doc/notes/loop-operating-point.rst).
     - loop bench at ss and ff with ``GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA`` (datasheet,
       run time)
   * - L4
     - tt, transistor run from the settled codes: e_k of 13.3 ps and a period error of 17.4 ps.
       The settling ring had been fitted to a ring still creeping from its operating point, and a
       power-up crossing of ref_inj was counted as a reference edge, so the window opened while
       e_k still rang down from the start.
     - serious
     - The ring's period with injection on, the divider's delay, apw's timing and the Nth edge's
       ramp come from a 10-cycle transistor run with injection on; transistor runs count only
       edges after the reference starts, start in lock and skip three cycles, the first not
       injected (doc/notes/loop-fit-injection.rst, doc/notes/loop-bench-time.rst).
     - tests/test_loop.py (fit arithmetic, window delays); loop bench, injection fit and
       transistor runs
   * - L5
     - tt, settling run: the sequencer leaves TRIM when gc_trim first reports settled, but the
       window required gc_trim's flag in all 16 of its cycles; in the narrow gear trim dithers
       between two codes and the accumulator passes L/2, so the flag drops and the window
       failed although trim had settled.
     - minor
     - The window opens at the first settled cycle and takes trim as settled from there, as the
       sequencer does; the bench prints how many window cycles keep gc_trim's flag. "Moved
       toward its settled value" is judged as the plan words it, by trim's first step and its
       net move from the start, and no longer against the bench's own preset, whose estimate
       carries the fits' errors (it missed by 9 codes at ss).
     - tests/test_loop.py (moved_toward); loop bench, settling run (judge_settle)
   * - L6
     - tt, transistor runs from the settled codes: neither detector called a 10 LSB fine offset.
       gc_apd decides on the foot of its input edges, and the Nth fb edge (NAND_A gated, less
       Miller load) has another shape than ref_inj: replayed alone, the detector flips at
       e_k = +2.41 ps on the transistor edges and at +0.81 ps on a straight ramp.
     - serious
     - In the bench, each detector's shift from a replay of the transistor edges moves the
       settling ring's edges, so that the settling run rests where the transistor loop would
       (doc/notes/loop-detector-edges.rst). The design fix, edges of the same shape at both
       detector inputs, is D1 below, and the settling run now takes the detector's decision
       from its flip on the transistor edges.
     - loop bench (replay flip, sign check of the locked run, period error); the design fix is D1 below
   * - L7
     - tt and ss, settling run: without noise the detectors' decisions follow a fixed limit
       cycle, and at either trim code beside the balance they lean one way by more than 1 in 8,
       so trim's accumulator passes L/2 within 4L cycles and settled never holds.
     - serious
     - The settling ring adds an assumed 0.3 ps rms of jitter to each Nth edge from a fixed
       seed per cycle, until the noise budget gives the ring's jitter
       (doc/notes/loop-settle-jitter.rst). The signs run takes fine 20 LSB off, so that fine's
       part at the bang-bang detector (4 ps of e_k at tt, less trim's 0.85 ps) stands clear
       of the two-run form's model error of about 1 ps. The signs run has since given way to
       the sign check of the locked run (E7).
     - loop bench, settling run
   * - L8
     - Model and logic bench, every corner: gc_div held fb_div for one ring period, so in ACQ the
       bang-bang detector read early only about one decision in N, fine ran toward the fast
       end, and the loop locked from cold only where band search left the ring near its target
       (N = 16 alone in the logic bench).
     - fatal
     - gc_div holds fb_div for floor(N/2) ring periods, less about 0.15 period, cleared by its
       count, with its rise and its load on fb as before (doc/notes/model-acq-detector.rst,
       doc/notes/div-design.rst). The model and the settling run's divider take the same width.
     - div bench: fb_div_width_errors (own row div_fb_div_width); model bench: lock_all_n,
       the temperature ramp; logic bench.
   * - L9
     - gc_mdll had no fb_div pin, so joined to gc_ctrl the band search and ACQ counted nothing
       and a cold start never found its band.
     - fatal
     - gc_div's fb_count, from hold_n, drives gc_mdll's fb_div pin
       (doc/notes/mdll-fb-div-port.rst).
     - tests/test_ports.py; div bench row div_fb_count.
   * - L10
     - Warm-started 1 ns behind the reference, the loop takes the reference's level at each
       window's opening, never its edge, at tt and ss.
     - serious
     - Open after eight attempts (doc/notes/loop-warm-start.rst).
     - Loop bench: loop_warm_edges, loop_warm_follow, loop_warm_spur.

Review of the first loop
------------------------

The first transistor loop was read as a designer would (netlists, benches, run folders and the
raw waveforms of a clean-clone CI run), and the changed plan was read once more on its own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - In the window NAND_A is blocked, so fb's Nth edge drives no Miller load (12.5 ps, 20 to
       80 %) while ref_inj drives an enabled NAND_B (16.5 ps), and the detector's fb half
       carries the ring's history. Realignment rests where the detector flips on these edges,
       e_k = +2.41 / +4.20 / +1.23 ps at tt / ss / ff.
     - fatal
     - Copies NAND_A2(fb, sel) and NAND_B2(ref_inj, selb), so fb and ref_inj each drive one
       enabled and one blocked gate in every cycle. All four NAND outputs carry the same load,
       and gc_apd compares NAND_B's and NAND_A2's outputs (cmp_ref, cmp_fb), each of which
       toggles once a reference cycle (doc/notes/dco-mux-copies.rst). gc_div buffers fb so
       its load is the same in every cycle.
     - loop bench: apd_flip_ps, gc_apd's flip on the transistor loop's own edges (own row
       loop_apd_flip, within 0.5 ps), and period_error at every corner; dco bench: fb and
       ref_inj rise times and the compare skew.
   * - D1a
     - cmp_ref and cmp_fb are gated by sel, so with TRIM before INJECT the detector sees no
       edge, trim walks to an end and CAL_FAIL follows on every start.
     - fatal
     - The sequencer runs ACQ, INJECT, TRIM, TRACK, with TRIM in MDLL mode, and the model's
       detector gives no decision while sel is low (doc/notes/logic-sequencer.rst).
     - tests/rtl/tb_ctrl.sv cold start; logic bench, case cold_start_n16 (row logic_bench).
   * - D2
     - The plates under gc_dco's band and fine capacitors float while off. Runs start them at
       0 V and they leak, so e_k creeps from +8.3 to -1.2 ps through the ss transistor run.
     - serious
     - Every plate is pulled to vss with a time constant near 0.5 ns, and transistor runs start
       from settled plates (doc/notes/dco-floating-plates.rst).
     - dco bench: settle_ppm, the period change from 5 to 50 ns after a start and after the
       largest fine bit turns off (own row dco_settle, 25 ppm), at 100 °C at every corner.
   * - D3
     - A 371 ppm fine step at a carry beside the 4 GHz code at ss and 0 °C, because switch
       junctions do not scale with cspread; the weights were tuned to exactly 0.15 fF of wire.
     - serious
     - Every fine cell has the same plate (capacitor split, 3-fin switch, wire load and
       pull-down), the bits are whole numbers of cells from bit 8 up, and the fine span is
       about twice its need (doc/notes/dco-fine-units.rst).
     - dco bench: fine_lsb_ppm and fine_monotonic over the 64 codes either side of the 4 GHz
       code (own rows, 100 ppm), fmax_all_off_ghz at ss (own row dco_fmax_all_off).
   * - D3a
     - One kit driver on a binary MSB gating hundreds of switches lags the LSB line by some
       20 ps, so a 2047 to 2048 carry reads 0 or 4095 meanwhile, a phase hit of about 3 ps.
     - serious
     - fine10 and fine11 are decoded inside gc_dco into three thermometer lines of four cells,
       each driven alike.
     - dco bench: carry_kick_ps through the kit drivers (own row dco_carry_kick, 0.2 ps). It
       misses: the kick is the plates' charge, not driver skew (doc/notes/dco-carry-kick.rst),
       and stands in the pending list.
   * - D4
     - The apd bench drove 45 ps edges, three times slower than the loop's, left out the ring
       edge before the Nth one and stepped through a 0.35 ps dead band; the design was an
       arbiter where the specification names a sense amplifier.
     - serious
     - gc_apd is a StrongARM-type latch on cmp_ref and cmp_fb, armed by apw and reset while it
       is low. The apd bench drives it through gc_refbuf and gc_dco's own mux gates with the
       ring's pulses before the Nth edge (doc/notes/apd-strongarm.rst).
     - apd bench at every corner: offset_ps over 20 seeds (locked row apd_offset), the nominal
       and mismatch parts, the input edges, dead band and non-monotonic rounds.
   * - D5
     - sel margin 0.1246 T at tt and 0.105 T at ss against 0.125, because the close passes
       gc_dco's mx to ck delay.
     - minor
     - gc_dco brings out an early clock tap on mxd (ck_early), ahead of Rmx, and gc_div closes
       the window from it through four inverters; the open path is faster too
       (doc/notes/div-window-close.rst).
     - div bench: sel_margin_ui (own row div_sel_window), 0.214 / 0.141 / 0.193 at tt / ss /
       ff with ``signoff sim``.
   * - D6
     - The settling run needed an assumed 0.3 ps rms of ring jitter for trim's settled
       condition to hold.
     - minor
     - gc_trim's settled count judges the votes against a reference and only in the direction
       that would carry trim further, so dithering decisions settle
       (doc/notes/logic-trim-dither.rst). The settling run has no jitter.
     - tests/rtl/tb_loopf_trim.sv (dither cases); loop bench, settling run without jitter.
   * - D7
     - The CI run took 46.8 minutes and 250 CPU minutes, about 125 minutes on a 2-core machine.
     - serious
     - The loop bench's transistor time is cut to about half (doc/notes/loop-bench-time.rst):
       the free ring's own run and small reference-path decks replace the two path runs, the
       signs and locked runs start from the free ring's edge moved by the fine slope with no
       free run of their own, and the settling run steps at 40 ps. The signs run (12 cycles)
       and the locked run (8 cycles) keep the cycles that their judged figures need, because
       the shorter forms judged the start's own decisions. The apd, model, div and dco benches
       restart from settled or saved states and run several codes in one deck. The budget is
       still missed: the transistor top level costs about 20 CPU seconds a nanosecond at the
       1 ps step it needs, and the agree bench adds 35 to 45 CPU minutes a corner. The CI run
       of commit 515361c took 66.2 minutes and 350 CPU minutes, and that of commit 707713c,
       with the agree bench in it and the transistor runs at a 0.5 ps step (E13), 52.5
       minutes and 323 CPU minutes. That of commit fa4fc1e, with a 20-edge agree run and the
       dco bench's shared runs, took 43.1 minutes and 268 CPU minutes (doc/notes/ci-budget.rst).
     - run times in the datasheet; the budget stands in the pending list (ci-budget).
   * - D8
     - gc_dly's loads had source, drain and well on the trim bit, so a 3-fin driver gave a
       -12.67 ps step at 255 to 256; every bench drove codes from ideal sources.
     - serious
     - Each trim bit drives the gates of its own two-inverter driver inside gc_dly, and every
       bench drives every code through a kit output stage (INVx2, behind an ideal inversion of
       the level) on a supply of its own (doc/notes/dly-trim-loads.rst,
       doc/notes/code-driver.rst).
     - dly bench with the kit drivers at every corner (dly_range, dly_step, own row
       dly_monotonic); tests/test_spice.py for the driver netlist.
   * - D9
     - About 80 % of the ring delay is RC, so frequency follows supply, and no figure existed.
     - minor
     - The dco bench prints the frequency change per 1 % of supply at the 4 GHz code.
     - dco bench: supply_ppm_per_pct; the datasheet gives the supply noise tolerated for 1 ps
       of e_k.
   * - D10
     - The loop bench tolerated any log line holding "XSPICE " or "Cosim ", a stalled settling
       segment's ring edges were never checked, and the gated loop figures had no unit tests.
     - serious
     - Only the exact time-reversal line is tolerated, and only in the settling run; every
       segment's fb edges are checked against the ring's log, stalled ones too.
     - tests/test_loop.py (signs, locked-run figures, replay bisection and flip, ring edges,
       presets) and tests/test_spice_run.py (measures, tolerated lines).

Review of the second landing
----------------------------

The second landing (the mux gate copies, the StrongARM detector, the unit-cell fine DAC, the
gate-only trim, the whole logic, the model with its noise budget and the agree bench) was read
with the run folders of a clean-clone CI run of commit 1fffecf, short reruns of the dco bench's
decks, the balance deck and a plate's swing, and the loop's locked deck at eight largest steps.
The revised plan was then read against its budgets (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The 1023 to 1024 and 2047 to 2048 changes kick the ring's phase by 7.24 ps (tt, 100 °C)
       and 11.04 ps (ss, 100 °C) against 0.2 ps. A plate turning on dumps its share of r2's
       swing at once, and a plate turning off returns it only as its 0.5 ns pull-down bleeds it.
     - serious
     - Memoryless fine cells, with the budgets of P3 to P5. Not built yet.
     - dco bench: carry_kick_ps in the sign-off run at both temperature ends of every corner (own row dco_carry_kick), missed and listed in ``signoff/pending``. Each change is placed at one ring phase, not eight.
   * - E2
     - Off unit plates swing from -0.163 to +0.212 V at tt, 100 °C, so the off switches conduct
       in reverse and the large cells' weights move with Vt and temperature (264 ppm fine step
       at ff, 100 °C).
     - serious
     - As E1, no cell node swings beyond its rails or floats. Not built yet.
     - dco bench: fine_lsb_ppm at every corner and both temperature ends (own row
       dco_fine_lsb), missed and listed in ``signoff/pending``.
   * - E3
     - The dco bench opened its window 1.2 ns after a start while the band plates on mx still
       relaxed, so the residue read -1.75 ps where a window at 3.7 ns gives -0.19 ps.
     - serious (bench)
     - The window opens on the first fb edge after 3.7 ns, and the free delays come from the four cycles just before it (doc/notes/dco-residue-window.rst).
     - dco bench: residue_ps (own row dco_mux_residue). It now misses at tt and ff because ref_inj rises faster than fb (E5).
   * - E4
     - The loop and agree balance decks drove fb_div from an ideal 20 ps ramp. With a copy of
       gc_div's output gate, gc_bbpd flips 0.58 ps later (tt, trim 256).
     - serious (bench)
     - The balance deck drives fb_div through a copy of gc_div's own fb buffer, retiming flop and output gate, and every trim code that the loop bench computes comes from it (doc/notes/loop-balance-div-edge.rst).
     - loop bench, balance deck (0.58 ps later flip at tt, trim 256); the agree bench takes its balance from the same deck.
   * - E5
     - gc_refbuf's replica has a fixed load tuned to r2 at tt while r2's band load spans 0 to
       23 fF, and the dco bench never injected through gc_refbuf.
     - minor
     - The dco and apd benches inject through gc_refbuf and print ref_inj's and fb's rise times (rise_mismatch_pct). The replica does not track the band yet.
     - dco bench: rise_mismatch_pct, -10.6 / -8.8 % at tt (0 / 100 °C), +2.6 / +3.0 % at ss, -22.8 / -24.1 % at ff (doc/notes/dco-residue-window.rst); apd bench: -11.9 / +1.1 / -24.8 % at tt / ss / ff, 25 °C (doc/notes/apd-refbuf-rise.rst); the replica stands in ``signoff/pending`` (refbuf-replica).
   * - E6
     - The binding model_agreement row ran only from a configuration outside signoff/, on the
       frequency step alone, and rest not reached gated nothing.
     - serious
     - The agree bench runs from signoff/gullclock.toml at tt, ss and ff, with a reference frequency step from rest and a phase step after it in one 20-edge transistor run, each compared with the model run that meets it in the same state, and fails when the loop is not at rest or does not reverse within its window (doc/notes/agree-bench.rst). The third attempt gave the model gc_bbpd's hysteresis, measured from its own staircase deck; it met every corner with the former code driver, but the CI run of commit 0884580 missed at ss (29.9 %), so model_agreement stands in ``signoff/pending`` after three recorded attempts.
     - agree bench: model_error_pct (locked row model_agreement), balance_e_k_ps and balance_trim_codes (own rows agree_balance_e_k and agree_balance_trim) at every corner.
   * - E7
     - The loop bench judged 4 transistor cycles where the specification asks for ten, and its
       settling run made gc_apd behavioural.
     - serious
     - One transistor run of 13 reference cycles (three skipped, ten judged) from the settled codes replaces the signs run, and its decisions must agree in sign with its e_k. The settling run still takes gc_apd's decision from a replay and its ring from an injection fit. A settling run fitted to gc_dco and gc_div decks with gc_apd as transistors was built and run at tt and ss, but its bang-bang balance lay 0.6 ps of e_k from the top level's, so its locked runs failed loop_signs (doc/notes/loop-block-settle.rst). That part stands in ``signoff/pending`` (loop-settling-form).
     - loop bench: judged_cycles, signs_ok (own row loop_signs), period_error, ref_spur, power, out_duty at every corner.
   * - E8
     - dco_carry_kick and dco_settle ran only outside CI, and the model's fine curve had no
       kicks, so the temperature ramp never met a carry.
     - serious
     - The kicks run in the sign-off run at both temperature ends, and the settling at 100 °C, where the off plates swing furthest, in one 1 ps run from mid code that also gives the 2047 to 2048 kicks there (doc/notes/dco-settling.rst). The model bench measures the 2047 to 2048 and 1023 to 1024 kicks itself, and the model loop, settled across each carry, gives its period error and spur there (doc/notes/model-kicks.rst); it misses both at the carry, which the memoryless fine cells must mend.
     - dco bench: carry_kick_ps and settle_ppm (own rows dco_carry_kick and dco_settle) in every sign-off run; model bench: carry_period_error_ps, carry_spur_dbc and carry_unlocked (own rows model_carry_period_error, model_carry_spur and model_carry_lock), which stand in ``signoff/pending``.
   * - E9
     - The model's sel check reduced to the abs(e_k) < T/8 check, its N-edges check was true by
       construction, and bands other than 0, 31 and one middle band were interpolated.
     - serious
     - The model's testbench counts the N edges from the edges that the model generates, places sel from the divider's window delays that the model bench measures, and asserts fine and trim off their ends while locked; the ramp runs up and down; the band of every ratio is measured at fine 2048 at both temperature ends (doc/notes/model-assertions.rst). The divider's delay, the reference path and the detector offsets are measured at 0 and 100 °C too, and the ramp takes their slopes (doc/notes/model-kicks.rst).
     - tests/test_model.py (each check failing on a case built to break it); model bench at every corner.
   * - E10
     - The TRIM path in which trim rests at an end and sets CAL_FAIL was never run.
     - minor
     - Logic bench cases trim_end_0 and trim_end_511. With the measured ring carry, trim_end_0 showed that gc_trim narrowed its gear at TRIM's start and then walked one code in 16 cycles; gc_trim now gives the wide gear back when trim walks before it first settles (doc/notes/logic-trim-end.rst).
     - logic bench (rows logic_bench and logic_cases); tests/rtl/tb_loopf_trim.sv.
   * - E11
     - The CI run of commit 1fffecf took 71.1 minutes wall and 390 CPU minutes on 8 cores,
       most of it the loop bench's settling run, which stalled at every corner.
     - serious
     - The settling run is paced over each cycle's code change and no longer stalls at 40 ps at tt; the signs run is gone. The locked run now takes a 0.5 ps step for accuracy (E13). The agree run is cut from 25 to 20 transistor edges and the dco bench shares its runs, so the CI run of commit fa4fc1e took 43.1 minutes wall (met) and 268 CPU minutes, against 200. The CPU budget is still missed after two recorded attempts (doc/notes/ci-budget.rst, ``signoff/pending``, ci-budget).
     - every bench prints cpu_minutes; the datasheet's run-time table
   * - E12
     - The pending list, the review table and the datasheet carried figures older than the
       README's, and named a layout fault that no pending row held.
     - minor
     - Refreshed from the last CI run. The layout fault has its own pending row (fault-layout).
     - README, datasheet and ``signoff/pending`` against the last CI run
   * - E13
     - The loop's locked deck stopped with "Timestep too small" at largest steps of 0.5, 0.9,
       1.5 and 2 ps, at a corner of the reference PULSE, and its figures at 1 ps are not
       converged in the step (ss period error 0.96 / 1.23 / 1.58 ps at 0.75 / 1 / 1.25 ps).
     - serious
     - The reference is a clock with rounded 25 ps edges behind 200 ohm, the code drivers' supply has 1 ohm and 10 pF, and the top-level deck runs at reltol 1e-4, so the locked deck runs at 0.35 to 2 ps at tt and 0.5 to 2 ps at ff. The step is 0.5 ps: the ring period moves 0.04 ps from 1 to 0.5 ps and 0.008 ps from 0.5 to 0.35 ps (doc/notes/loop-locked-stall.rst).
     - ``make step-study`` (the locked deck at 0.5 and 0.35 ps at tt and ss). In its last run (build/step-study) the period error is 0.841 / 0.737 ps at tt and 1.180 / 1.101 ps at ss, converged within a tenth of its margin, and the spur -53.5 / -55.7 dBc at tt and -55.0 / -56.8 dBc at ss, which is not, so it carries about 2.2 dB of step uncertainty.

The revised plan against its budgets
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The first CPU table gave 2 to 5 times less than the benches cost, about 440 CPU minutes
       in all against 200.
     - fatal
     - The table is re-derived from measured figures with targets, and every bench prints its
       CPU minutes.
     - cpu_minutes of every bench in the CI run; the datasheet's run-time table
   * - P2
     - Two skipped cycles judge the start: at tt, e_k read -1.32, +0.94, +0.85 and -0.41 ps
       in cycles 1 to 4.
     - serious
     - At most four skipped cycles and ten judged. The run skips three: the first reference
       edge, which gc_div cannot window yet, and the next two, which ring out.
     - loop bench: judged_cycles (ten of thirteen).
   * - P3
     - One varactor fin switches 19 to 34 aF (3 to 5 LSB), so a dithered fin moves e_k by 1.2
       to 1.6 ps.
     - serious
     - No dithered line holds a fin; sub-fin weights sit on a less sensitive node. Part of the
       memoryless fine cells, not built yet.
     - not covered yet (``signoff/pending``, fine-cells)
   * - P4
     - A 4-unit varactor group couples about 5.6 fC a line edge, and 1.6 ps of skew between
       opposite lines at a carry moves r2's next crossing by up to 0.64 ps.
     - serious
     - Rising and falling line edges matched within 0.4 ps, or groups of one unit, and kicks
       measured at eight ring phases. Not built yet.
     - not covered yet (``signoff/pending``, fine-cells)
   * - P5
     - A varactor's on/off ratio near 2.1 leaves about 10 fF more off-load on r2, so fmax at ss
       and 100 °C falls from 5.17 to about 4.58 GHz.
     - serious
     - Half-span within about 1.4 times its need, or a faster ring. Not built yet.
     - dco bench: fmax_all_off_ghz at ss (own row dco_fmax_all_off), met with today's cells
