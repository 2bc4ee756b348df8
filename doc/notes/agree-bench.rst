Agree bench
===========

The agree bench compares the model with the transistor loop on a reference phase step and a
reference frequency step, with the model fitted at the bench's own corner. It measures the blocks
as the model bench does (bands, delay line, both detectors, the divider's window delays, the mux
residue and the ring's carry across an injection), writes the model's parameter file and runs the
model from it. Nothing is shared with the model bench and nothing is cached. The noise budget is
left out, because both loops run without noise here. You run it at one corner with
``signoff sim signoff/gullclock.toml agree --corner tt``.

How the run is set up
---------------------

The model gives the band and fine code for 4 GHz and the trim code at which its bang-bang
detector balances where its aperture detector flips, that is with e_k at -apd_offset_ps. The
transistor loop gets its own trim code for the same e_k. The loop bench's balance search
(``loop.bbpd_flip``) gives the time from ref_inj to fb_div at which gc_bbpd flips at trim 256,
the free top-level run gives gc_div's delay from fb to fb_div, and the model's delay-line table
moves the flip to the code that balances. The whole top level runs free at the model's code for
9 ns, fine moves by the difference between its period and 250 ps, and the reference is placed so
that its first injected edge meets one of the ring's Nth edges. Each loop holds its own trim for
the whole run.

Both loops set their gains through gc_ctrl's register port, as a user would. The wrapper of the
co-simulated logic forces the writes onto the port's pins, because loop_logic ties the port off.

============ ========= ========= =====================================================
Loop         Address   Data      Use
============ ========= ========= =====================================================
transistors  3         0x200F    narrow gear's gains from edge 0 (ki 32, 4 LSB a decision)
transistors  0         0x0012    trim held at its preset, warm start kept
transistors  3         0x100F    from edge 3 (ki 16, 2 LSB a decision)
transistors  3         0x080F    from edge 5 on (ki 8, 1 LSB a decision)
model        3         0x080F    from the start (``+gain_narrow``), trim held (``+hold_trim``)
============ ========= ========= =====================================================

In MDLL mode only the integral gain acts, in eighths of an LSB, so the narrow gear's own ki 1
would take 64 reference cycles for an 8 LSB step, about 82 CPU minutes of transistor run at tt.
At ki 8 (the wide gear's value) the step ends in about nine cycles. The larger gains at the
start let the transistor loop reach its rest quickly, because its rest code lies several codes
from the free run's code (see Results). Trim is held in both loops, because a trim that starts
off its balance walks one code every four cycles through the response.

The reference source starts high and falls at 1 ns, so that the logic's first lck rise sets
inj_en one count before the first reference edge, and the first edge is injected. The run then
has these injected edges:

============ ======= ==========================================================================
Edges        Count   Reference
============ ======= ==========================================================================
0 to 9       10      nominal period; the first meets the free ring, edges 5 to 9 run at ki 8,
                     7 to 9 are matched against the model and 8 and 9 are the rest
10 to 13     4       every edge 8 LSB of fine later (N times 8 codes of the model's fine slope,
                     2.41 ps at tt), the phase step
14 to 24     11      the period longer by the same time, the frequency step
============ ======= ==========================================================================

The phase step is the same size as the frequency step, so it stays within the placements over
which the window runs measured the carry. Four edges after it, the carry has left about 1 % of
the phase step when the frequency step comes.

How the responses are compared
------------------------------

Each transistor response is e_k less the rest (the mean of edges 8 and 9), read over the four
edges from the phase step and over the 11 edges from the frequency step. The model runs from its
own rest at its own codes, once for each step, with the step placed at eight successive cycles,
because its bang-bang loop rests in a limit cycle and the point of that cycle at which the step
lands moves the response by up to a fifth of the step. For each step the bench picks the model
run whose decisions on the three edges before its step match the transistor run's (then the
closest e_k), and reads that run against its own rest.

``phase_error_pct`` and ``freq_error_pct`` are the worst difference between the two responses
over their edges, as a percentage of the step, and ``model_error_pct`` is the worse of the two.
The frequency response has run its course when the bang-bang detector first calls the other way
after the step. The bench fails when the transistor loop is not at rest before either step (its
three decisions before the step all alike) or its frequency response does not run its course.

Balance figures
---------------

The bench also prints how the two loops balance. These figures gate nothing in the bench itself.

========================= =====================================================================
Figure                    Meaning
========================= =====================================================================
balance_trim_codes        the transistor loop's trim less the model's, both computed for the
                          same e_k at rest
balance_e_k_ps            e_k at rest on transistors less e_k at rest in the model
rest_e_k_transistor_ps    e_k at rest on transistors (mean of edges 8 and 9)
rest_e_k_model_ps         e_k at rest in the model run picked for the phase step
rest_fine_walk_codes      the transistor loop's fine at rest less its start code
========================= =====================================================================

balance_e_k_ps is the bench's error in placing the transistor detector's balance from block
decks, so a large value means the loop walks before it rests. balance_trim_codes is the
distance between the model's balance and the transistor loop's, in codes of the delay line.

Time step
---------

The transistor run uses the loop bench's top-level deck at its largest step
(``loop.TRANSISTOR_STEP_PS``, 0.5 ps, with reltol 1e-4 in the deck), with the deck's own reference
clock replaced by the bench's pwl source. On "Timestep too small" the run is repeated once at 0.7
times that step. Before the deck had its own reltol, the stepped run at a 1 ps step stopped at
tt at 12.2085 ns, the corner of the second reference edge's ramp, with the trouble reported on
the code drivers' supply branch. Moving the corners, a pulse source, 1 ohm in series with the code
supply and gear integration did not help, and reltol 1e-4 or a 0.9 ps step did. No run at 0.5 ps
has stalled.

What is not compared
--------------------

The release of an 8-code trim offset is not run. Trim steps back one code every four decisions
in the wide gear and every sixteen in the narrow gear, so its response takes at least 32
reference cycles, more than the whole stepped run.

Earlier runs
------------

These runs compared the frequency step alone, on blocks and a bench that have since changed,
and their folders came from earlier checkouts. All figures are from the transistor schematic and
from the model fitted at the same corner.

* The first run at tt (build/runs/agree/tt3, four edges of rest, the model's trim on both loops)
  gave model_error_pct 51.0. Its detector called the ring early on all 15 edges while fine
  walked 14 codes, and the transistor loop took back 1.13 ps of the 2.41 ps step in one
  reference cycle where the model took back nothing. This led to the ring's carry across an
  injection (doc/notes/model-injection-carry.rst).
* With the carry in the model and each loop at its own trim, ten edges of rest gave 8.2 at tt
  (build/runs/carry/agree_tt2), and 44.0 with the model's carry set to 0 on the same parameter
  file (agree_tt2_carry0). Six edges of rest gave 24.1 with the loop still walking (agree_tt).
* Fourteen edges of rest gave 10.7 at tt (build/runs/carry/agree_tt3) and 7.6 at ss
  (build/runs/carry/agree_ss14, through a study configuration in the run folder). At ss fine
  turned back at the eighth edge, fell for three and rose for three, and with ten edges of rest
  (agree_ss) the step met a loop that was still falling, so that run gave no figure.

In all of these the transistor detector balanced about 1 ps of e_k above the point at which the
bench had placed its balance, which is why they needed ten to fourteen edges of rest at one LSB
a decision.

Results
-------

All figures are from the transistor schematic and from the model fitted at the same corner, with
the balance found with gc_div's own output stage (``loop.bbpd_flip``) and the top level at a
0.5 ps largest step unless said otherwise. Each run went through a study configuration in
build/runs/agree/study that runs the committed bench with one simulation at a time, so that two
corners could share two cores.

At tt (build/runs/agree/w2_tt, band 9, injection_carry -0.367) the model's trim was 266 and the
transistor loop's 211. The larger gains moved fine from 1690 up to 1696 and back to 1693 by
edge 5, and from there it dithered between 1691 and 1694 until the frequency step. The three
decisions before the phase step read 0, 1 and 1 in both loops, and before the frequency step
0, 1 and 0 on transistors against 0, 1 and 1 in the model run that was picked. The responses,
e_k less the rest in ps, were:

=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
Edge from step  0      1      2      3      4      5      6      7      8      9      10
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
phase, trans.   -2.074 +1.431 +0.066 +0.615
phase, model    -2.097 +1.403 +0.119 +0.288
freq, trans.    -2.030 -1.007 -1.082 -0.969 -0.508 -0.408 -0.136 +0.010 +0.289 +0.456 +0.380
freq, model     -2.097 -1.009 -1.106 -0.769 -0.591 -0.355 -0.140 +0.083 -0.002 +0.032 +0.321
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======

That gives phase_error_pct 13.6 and freq_error_pct 17.6, so model_error_pct is 17.6 against
the specification's 20. The second edge after the phase step, where the carry acts, agrees
within 0.03 ps. The worst difference is at edge 9 of the frequency step, after the model's
detector had reversed (edge 7) and as the transistor's reversed (edge 9).

Balance at tt: balance_e_k_ps -0.16 (e_k rested at -0.19 ps on transistors and -0.04 ps in the
model, both aimed at 0), balance_trim_codes -55 and rest_fine_walk_codes 2.5. The transistor
detector now balances within 0.2 ps of where the bench places it, where the runs with the ideal
fb_div ramp found about 1 ps. The model's own balance, however, lies 55 codes (about 5.5 ps of
delay line) from the transistor loop's, and its mux residue (+0.16 ps) put the rest 3 codes
below the transistor loop's.

At ss (build/runs/agree/w2_ss, band 0, injection_carry -0.219) the model's trim was 347 and the
transistor loop's 285. The run itself stopped at the rest check as it then stood (the three
decisions before the phase step all alike), because the loop's limit cycle at ss is three
decisions up and three down. Read again with the present check (five decisions) by
build/runs/agree/study/reanalyse.py, the responses were:

=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
Edge from step  0      1      2      3      4      5      6      7      8      9      10
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
phase, trans.   -2.753 +0.482 -0.523 -0.197
phase, model    -2.489 +0.733 +0.029 -0.119
freq, trans.    -2.409 -1.541 -1.427 -1.195 -0.962 -0.797 -0.515 -0.337 -0.088 -0.048 +0.392
freq, model     -2.089 -1.324 -1.190 -0.918 -0.677 -0.428 -0.182 +0.065 +0.312 +0.255 -0.033
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======

That gives phase_error_pct 22.9 and freq_error_pct 17.7, so model_error_pct 22.9 misses the 20 %
row at ss. Balance at ss: balance_e_k_ps +0.55 (+0.61 ps on transistors, +0.06 ps in the model),
balance_trim_codes -62, rest_fine_walk_codes 3.5.

At ff the bench ran only at a 1 ps largest step (build/runs/agree/s1_ff, through a study
configuration that sets ``loop.TRANSISTOR_STEP_PS`` to 1 ps, band 24, injection_carry -0.550,
step 1.83 ps). The model's trim was 158 and the transistor loop's 116. The responses were:

=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
Edge from step  0      1      2      3      4      5      6      7      8      9      10
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
phase, trans.   -1.787 +1.090 -0.408 +0.356
phase, model    -1.824 +1.192 -0.466 +0.445
freq, trans.    -1.620 -0.379 -0.765 -0.360 -0.352 -0.136 +0.007 +0.051 +0.378 +0.166 +0.120
freq, model     -1.609 -0.469 -0.866 -0.419 -0.435 -0.197 -0.099 +0.076 +0.209 +0.134 -0.054
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======

That gives phase_error_pct 5.6 and freq_error_pct 9.5, so model_error_pct 9.5, with both loops
reversing at edge 8. Balance at ff: balance_e_k_ps -0.19, balance_trim_codes -42,
rest_fine_walk_codes 4.5.

The same study configuration at tt (build/runs/agree/s1_tt, 1 ps step, trim 212, fine from
1688) gave phase_error_pct 1.7 and freq_error_pct 25.8, against 13.6 and 17.6 at 0.5 ps. Its
transistor loop reversed at edge 10 of the frequency step, against 9 at 0.5 ps and 7 in the
model, and its frequency response lay 0.3 to 0.6 ps below the model's over edges 1 to 6. The two
tt runs differ in their step and also in where the rest edges fell in the limit cycle (rest e_k
+0.20 ps at 1 ps, -0.19 ps at 0.5 ps), so the figure is not shown converged in the step. The rest
level alone moves every edge of a response by up to half the limit cycle's swing (0.2 to 0.3 ps,
about 10 % of the step), which is the figure's uncertainty as the bench now reads it.

Attempts at ss
~~~~~~~~~~~~~~

=========== ======================= ==========================================================
Attempt     Run                     Change and result
=========== ======================= ==========================================================
1           build/runs/agree/w2_ss  phase and frequency step in one run, rest gains 4, 2 and
                                    1 LSB a decision; 22.9 % (phase step), 17.7 % (frequency)
=========== ======================= ==========================================================

The transistor response lies 0.1 to 0.4 ps below the model's on almost every edge of both steps,
and the transistor loop reverses two edges after the model. Part of the offset is the rest
level. The two edges that set it (0.72 and 0.50 ps) lie high in a limit cycle that spans 0.06
to 0.74 ps, and the model's picked run matched the decisions before the phase step only in two
of three (001 against 000), because the model's limit cycle at ss has no three like decisions.
Read against the mean of four or five rest edges in both loops the figure stays at 23.3 and
23.9 %, so the rest level does not explain the miss. The long limit cycle points at the
bang-bang detector's remaining hysteresis (0.5 ps at tt, doc/notes/loop-bbpd-hysteresis.rst),
which the model does not have. This has not been checked at ss.

Run time
--------

The bench's CPU time is printed as ``cpu_minutes`` (user and system time of the bench and every
simulation it waited for). The machine was shared with other benches throughout.

======================= ======= ======== ====================================================
Run                     CPU min Wall min Part
======================= ======= ======== ====================================================
w2_tt, 25 edges, 0.5 ps 52.5    52.8     free ring 275 s, stepped run 2594 s (106 ns)
w2_ss, 25 edges, 0.5 ps about   52       stepped run 2563 s; the bench failed, so it printed
                        52               no CPU time
s1_ff, 25 edges, 1 ps   30.2    30.2     free ring 192 s, stepped run 1385 s
s1_tt, 25 edges, 1 ps   26.3    26.2     free ring 125 s, stepped run 1161 s
======================= ======= ======== ====================================================

The stepped run holds the same 25 edges as the last frequency-step-only runs (14 of rest and 11
after the step), now with the phase step inside them, because the larger gains at the start
bring the loop to rest in ten edges. The top level now runs at the loop bench's 0.5 ps largest
step, where it costs about 24 CPU seconds a nanosecond against about 16 at 1 ps, so the bench
takes about 53 CPU minutes a corner against the plan's 22. Blocks, model and free ring take
about 9 of them. At 1 ps the bench took 26 to 30 CPU minutes.

