Agree bench
===========

The agree bench compares the model with the transistor loop on a reference phase step and a
reference frequency step, with the model fitted at the bench's own corner. It measures the blocks
as the model bench does (bands, delay line, both detectors, the divider's window delays, the mux
residue and the ring's carry across an injection), writes the model's parameter file and runs the
model from it. Nothing is shared with the model bench and nothing is cached. The noise budget is
left out, because both loops run without noise here. You run it at one corner with
``signoff sim signoff/gullclock.toml agree --corner tt``.

Two measurements differ from the model bench's. The band rows are measured at the corner's own
temperature only and stand for both ends of the table, because the model runs at that
temperature alone. gc_bbpd's flip is searched as the model bench searches it and then run as a
staircase about it, which gives the flip going up and going down, and the model takes their
midpoint as ``bbpd_offset_ps`` and their difference as ``bbpd_hysteresis_ps``
(doc/notes/model-kicks.rst).

How the run is set up
---------------------

The model gives the band and fine code for 4 GHz and the trim code at which its bang-bang
detector balances where its aperture detector flips, that is with e_k at -apd_offset_ps. The
transistor loop gets its own trim code for the same e_k. The loop bench's balance search
(``loop.bbpd_flip``) gives the time from ref_inj to fb_div at which gc_bbpd flips at trim 256,
the free top-level run gives gc_div's delay from fb to fb_div, and the model's delay-line table
moves the flip to the code that balances. The whole top level runs free at the model's code for
9 ns, which holds the first fb_div edge after it has settled (at about 7.8 ns at every corner).
Each loop holds its own trim for the whole run.

The transistor run starts 1.3 ps of N periods above the free ring's 4 GHz code (4 codes at tt
and ss, 6 at ff), because the transistor loop rested 2.5 to 7 codes above that code at every
corner, in the CI run of commit 707713c and in the runs below. The model's mux residue would put
the rest below it (see the balance note, doc/notes/agree-balance.rst), so it does not place the
start. The reference is placed so that its first injected edge meets one of the ring's Nth edges
with e_k at the balance.

Both loops set their gains through gc_ctrl's register port, as a user would. The wrapper of the
co-simulated logic forces the writes onto the port's pins, because loop_logic ties the port off.

============ ========= ========= =====================================================
Loop         Address   Data      Use
============ ========= ========= =====================================================
transistors  3         0x080F    narrow gear's gains from edge 0 (ki 8, 1 LSB a decision)
transistors  0         0x0012    trim held at its preset, warm start kept
model        3         0x080F    from the start (``+gain_narrow``), trim held (``+hold_trim``)
============ ========= ========= =====================================================

In MDLL mode only the integral gain acts, in eighths of an LSB, so the narrow gear's own ki 1
would take 64 reference cycles for an 8 LSB step. At ki 8 (the wide gear's value) the step ends
in about nine cycles. Trim is held in both loops, because a trim that starts off its balance
walks one code every four cycles through the response.

The reference source starts high and falls at 1 ns, so that the logic's first lck rise sets
inj_en one count before the first reference edge, and the first edge is injected. The run then
has these 20 injected edges:

============ ======= ==========================================================================
Edges        Count   Reference
============ ======= ==========================================================================
0 to 4       5       nominal period; the first meets the free ring, the loop walks a code or
                     two, and 3 and 4 are the rest
5 to 17      13      the period longer by 8 LSB of fine (N times 8 codes of the model's fine
                     slope, 2.41 ps at tt), the frequency step
18 and 19    2       every edge a further 8 LSB later, the phase step
============ ======= ==========================================================================

The frequency step comes first, because its response is the longer one and must start from
rest. Its window holds 13 edges, because the transistor loop at ss had not reversed by edge 10
when the step met it at the top of its limit cycle (build/runs/agree3/ss). The phase step
follows on the next edge. By then both loops have reversed and the transistor loop is walking
back towards its new rest, a state that the model also reaches (see below). Both loops reverse
on the second edge after the phase step, so it needs two edges. The phase step is the same size as the frequency step,
so it stays within the placements over which the window runs measured the carry.

How the responses are compared
------------------------------

Each response is e_k less the loop's own rest level, the mean of the two edges before the step.
A bang-bang loop never rests still. It walks a limit cycle, and the state in which a step meets
it (how far fine lies from its mean and which way it is walking) moves the next edges by up to a
fifth of the step. So the model is run many times with the same step, and the bench compares the
transistor response with the model run that meets the step in the same state:

* from the model's own rest (400 cycles after its warm start) with the step at eight successive
  cycles, and
* from a warm start 4 codes either side of its 4 GHz code with the step after 10 to 90 cycles.
  A warm start reaches the model's rest on a walk up from below, 30 to 70 cycles in, so these
  runs hold the walks that a step response ends in.

Only runs whose five edges before the step lie within a step of the model's rest take part. On
the three edges before the step, the bench counts the decisions that differ from the transistor
run's and then sums the differences of e_k and of fine (each less its mean over the two rest
edges, fine weighted at N times the fine slope in ps a code). The run with the fewest unlike
decisions, then the smallest sum, is picked. Only edges before the step take part in the choice.

A response has run its course when the bang-bang detector first calls the other way after the
step. ``freq_error_pct`` and ``phase_error_pct`` are the worst difference between the two
responses from the step up to the later of the two first reversed decisions, as a percentage of
the step, and ``model_error_pct`` is the worse of the two. The edges after that are each loop's
own limit cycle, so the bench prints the figure over the whole window beside it but does not
gate on it. The bench fails when the transistor loop is not at rest before the frequency step
(its four decisions before the step all alike) or when either response does not run its course,
on transistors or in the model, within its window.

Balance figures
---------------

The bench also prints how the two loops balance. These figures gate nothing in the bench itself.

========================= =====================================================================
Figure                    Meaning
========================= =====================================================================
balance_trim_codes        the transistor loop's trim less the model's, both computed for the
                          same e_k at rest
balance_e_k_ps            e_k at rest on transistors less e_k at rest in the model
rest_e_k_transistor_ps    e_k at rest on transistors (mean of edges 3 and 4)
rest_e_k_model_ps         e_k at rest in the model (mean of its last 24 cycles before the step)
rest_fine_walk_codes      the transistor loop's fine at rest less the free ring's 4 GHz code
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

Results
-------

All figures are from the transistor schematic and from the model fitted at the same corner, at
the loop bench's 0.5 ps largest step, with the bench as committed. The responses are e_k less
each loop's rest, in ps.

The first run of this layout at tt (build/runs/agree3/tt, 19 edges, an 11-edge window for the
frequency step and 3 edges for the phase step, each compared over its whole window) started at
fine 1693, 3 codes above the free ring's 1690.0, and rested from edge 1 at about 1693.5. The
model runs picked met the frequency step after decisions 011 and the phase step after 000, with
fine matching the transistor run's on all three edges before each.

=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
Edge from step  0      1      2      3      4      5      6      7      8      9      10
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
freq, trans.    -2.132 -0.987 -1.330 -0.702 -0.666 -0.369 -0.232 +0.050 +0.216 +0.141 -0.116
freq, model     -2.101 -1.016 -1.112 -0.775 -0.597 -0.361 -0.146 +0.076 -0.008 +0.026 +0.315
phase, trans.   -2.757 +0.655 -0.645
phase, model    -2.734 +0.651 -0.590
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======

Over the whole windows it gave freq_error_pct 17.9 and phase_error_pct 2.3. The frequency
figure comes from edge 10, two edges after both loops had reversed (edge 8 on transistors,
7 in the model), where each walks its own limit cycle. Up to the later reversal the same
responses give 9.3 % (edge 8) and 1.0 %, which is how the bench now reads them.

The run at ss of that layout (build/runs/agree3/ss, 19 edges) gave no figure. Its rest edges
(0.74 and 0.72 ps) lay at the top of the loop's limit cycle, and fine had to climb 12 codes, so
the detector had not called the other way by edge 10 of the frequency step (e_k 0.17 ps below
the rest there). The frequency window now holds 13 edges. Its phase step met the model run
picked within 7.8 % over the two edges up to both reversals. The first run at ff of the 20-edge
layout (build/runs/agree3/ff, start 1 ps of N periods above the free ring's code) also gave no
figure: the loop rested about 7 codes above the free ring's code, 3 above the start, and was
still walking at edge 4. The start now lies 1.3 ps of N periods above it.

At ff (build/runs/agree3/ff2, 20 edges, band 24, injection_carry -0.550, step 1.83 ps) the run
started at fine 1977, 6 codes above the free ring's 1970.9, and dithered between 1976 and 1977
from edge 0. The model runs picked met the frequency step after decisions 010 (fine -0.5, +0.5,
-0.5 on both sides) and the phase step after 000 (+1.5, +0.5, -0.5 on both sides).

=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
Edge from step  0      1      2      3      4      5      6      7      8      9      10     11     12
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
freq, trans.    -1.860 -0.829 -1.151 -0.748 -0.757 -0.506 -0.424 -0.233 -0.198 +0.102 +0.157 +0.122 -0.083
freq, model     -1.841 -0.787 -1.137 -0.715 -0.718 -0.487 -0.385 -0.212 -0.078 +0.077 -0.010 -0.191 -0.089
phase, trans.   -1.986 +0.676
phase, model    -2.056 +0.871
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======

The frequency response reversed at edge 10 on transistors and 9 in the model, which gives
freq_error_pct 9.1 (edge 10) and phase_error_pct 10.6 (edge 1), so model_error_pct is 10.6
against the specification's 20. Over the whole windows the figures would read 17.1 and 10.6 %.
Balance at ff: balance_e_k_ps -0.08 (-0.12 ps on transistors, -0.04 ps in the model),
balance_trim_codes -42, rest_fine_walk_codes 5.6.

At ss (build/runs/agree3/ss2, 20 edges, band 0, injection_carry -0.219, step 2.41 ps) the run
started at fine 2470, 4 codes above the free ring's 2465.9, and walked its three-up, three-down
limit cycle from edge 0. The model runs picked met the frequency step after decisions 100
against the transistor run's 000, with fine matching on all three edges (+1.5, +0.5, -0.5), and
the phase step after 110 on both sides (fine -0.5, +0.5, -0.5).

=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
Edge from step  0      1      2      3      4      5      6      7      8      9      10     11     12
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
freq, trans.    -2.754 -1.934 -1.877 -1.703 -1.378 -1.211 -0.958 -0.798 -0.515 -0.337 -0.088 -0.047 +0.391
freq, model     -2.724 -2.135 -1.962 -1.699 -1.455 -1.207 -0.960 -0.713 -0.466 -0.219 +0.028 -0.030 -0.318
phase, trans.   -2.356 +0.875
phase, model    -2.327 +0.621
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======

Up to edge 11 the two frequency responses agree within 0.20 ps (8.3 % of the step). The model
reversed at edge 10 and the transistor loop at edge 12, where the model had already walked back
down, so freq_error_pct is 29.5 (edge 12) and model_error_pct misses the 20 % row. The phase step
gives 10.5 % (edge 1). Balance at ss: balance_e_k_ps +0.52 (+0.61 ps on transistors, +0.09 ps in
the model), balance_trim_codes -62, rest_fine_walk_codes 3.6.

At tt (build/runs/agree3/tt2, 20 edges, band 9, injection_carry -0.367, step 2.41 ps) the run
started at fine 1694, 4 codes above the free ring's 1690.0, and dithered between 1691 and 1693
from edge 1. The model run picked met the frequency step from its own rest after decisions 011
(fine -1.5, -0.5, +0.5 on both sides) and the phase step after 001 (+0.5, -0.5, +0.5).

=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
Edge from step  0      1      2      3      4      5      6      7      8      9      10     11     12
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
freq, trans.    -2.071 -0.984 -1.083 -0.956 -0.505 -0.402 -0.131 +0.016 +0.295 +0.462 +0.386 +0.129 -0.080
freq, model     -2.097 -1.009 -1.106 -0.769 -0.591 -0.355 -0.140 +0.083 -0.002 +0.032 +0.321 +0.211 -0.050
phase, trans.   -2.447 +1.198
phase, model    -2.443 +1.124
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======

The model reversed at edge 7 and the transistor loop at edge 9, which gives freq_error_pct 17.8
(edge 9) and phase_error_pct 3.1, so model_error_pct is 17.8 against the specification's 20.
Balance at tt: balance_e_k_ps -0.30 (-0.20 ps on transistors, +0.10 ps in the model),
balance_trim_codes -55, rest_fine_walk_codes 2.5.

The three runs of the bench as committed give:

============================ =========== =========== ===========
Figure                       tt          ss          ff
============================ =========== =========== ===========
run (build/runs/agree3/)     tt2         ss2         ff2
freq_error_pct               17.8        29.5        9.1
phase_error_pct              3.1         10.5        10.6
model_error_pct (limit 20)   17.8        29.5, miss  10.6
first reversal, trans./model 9 / 7       12 / 10     10 / 9
balance_e_k_ps               -0.30       +0.52       -0.08
balance_trim_codes           -55         -62         -42
cpu_minutes                  24.4        23.1        24.5
============================ =========== =========== ===========

At every corner the transistor loop reverses one or two edges after the model on the frequency
step, and the worst edge of that response is the transistor's last before its reversal.


Attempts at ss
--------------

=========== ========================= ========================================================
Attempt     Run                       Change and result
=========== ========================= ========================================================
1           build/runs/agree/w2_ss    phase and frequency step in one run, rest gains 4, 2 and
                                      1 LSB a decision, model run picked by its decisions;
                                      22.9 % (phase step), 17.7 % (frequency step)
2           build/runs/agree3/ss2     model run picked by its decisions, e_k and fine before
                                      the step, from its own rest or a warm start's walk;
                                      frequency step first from rest, phase step after it,
                                      each compared up to both reversals; 10.5 % (phase step),
                                      29.5 % (frequency step), missed
3           build/runs/agree4/ss1     the model takes gc_bbpd's hysteresis (0.203 ps) from a
            (commit e049b8b)          staircase deck; band rows at the corner's temperature;
                                      11.1 % (phase step), 11.6 % (frequency step), met. The
                                      top level's own fine slope was measured and tried, and
                                      not kept
=========== ========================= ========================================================

In attempt 1 the transistor response lay 0.1 to 0.4 ps below the model's on almost every edge
of both steps, and the transistor loop reversed two edges after the model on the frequency step.
The worst edge was the third after the phase step (-0.52 ps on transistors, +0.03 ps in the
model). Read against the mean of four or five rest edges the figure stayed at 23.3 and 23.9 %, so
the rest level did not explain the miss.

For attempt 2 the causes named for it were checked on the CI run of commit 707713c, whose
figures match attempt 1's within 0.1 % (schematic, model fitted at each corner). A fit of
e_k+1 = c e_k + b fine_k + a over edges 4 to 23 of each transistor run gives:

====================================== ======== ======== ========
Figure                                 tt       ss       ff
====================================== ======== ======== ========
b, transistor run (ps a code)          0.280    0.269    0.206
N times the model's fine slope (ps)    0.301    0.301    0.229
c, transistor run                      -0.27    -0.24    -0.45
injection_carry, model                 -0.37    -0.22    -0.55
rms left by the fit (ps)               0.10     0.10     0.07
====================================== ======== ======== ========

* Gains. Both loops run at ki 8, but a code of fine moves the transistor ring 7 to 11 % less than
  the model's three-point band row says. The transistor loop therefore needs about 9 codes for an
  8 LSB step, one edge more than the model.
* Carry. At ss the fitted carry is within 0.03 of the model's.
* Detector. At ss the transistor detector called late at e_k 0.50 ps after a late call at
  0.72 ps, and early at 0.65 ps after early calls below it, so it flips between 0.65 and 0.74 ps
  going up and between 0.09 and 0.50 ps going down. That is the remaining hysteresis of gc_bbpd
  (doc/notes/loop-bbpd-hysteresis.rst), 0.15 to 0.65 ps at ss. It stretches the transistor
  loop's limit cycle to three decisions up and three down (fine 2469 to 2472, e_k 0.06 to
  0.74 ps), where the model's is two and two (fine 2428 to 2430, e_k -0.08 to +0.27 ps).
* Where the step falls. The phase step met the transistor loop after three decisions down, its
  fine 1.5, 0.5 and -0.5 codes from the mean of its two rest edges on the last three edges. The
  model's limit cycle never calls three alike, so no model run met the step in that state, and
  the run picked (decisions 001) walked the other way.

The model's own recurrence (carry -0.2185, 0.301 ps a code, no hysteresis), started from the
transistor loop's e_k and fine at the edge before the phase step, follows the transistor response
within 7 to 12 % of the step over its four edges, with the rest fine taken anywhere from 2470 to
2471. It does as well with the fitted carry and slope. So the state at the step explains the
phase miss, and neither the slope nor the hysteresis does on those edges.

The mend is in the comparison: the model is also run from warm starts, whose walks to rest hold
the states in which a step response ends, and the model run is picked by its decisions, e_k and
fine before the step (see How the responses are compared). Read again this way with the CI run's
own model build and table (build/runs/agree3/study/reanalyse.py), the CI run's phase step at ss
gives 8.7 % over its four edges, against 22.9 %, and the model run picked matches the
transistor's fine on all three edges. The phase step at tt and ff reads 13.6 and 2.0 % as
before. The frequency step of that run cannot be read this way, because it met the loop two
edges after the phase step, so the bench now runs it first from rest.

Attempt 2 mends the phase step at ss (10.5 % in build/runs/agree3/ss2, 7.8 % in the 19-edge
run build/runs/agree3/ss) but misses on the frequency step, where the transistor loop now
reverses two edges after the model (edge 12 against 10). One of the two edges is the slope: the
recurrence above, started from the run's state before the step, reverses at edge 9 at the
model's 0.301 ps a code and at edge 10 at the fitted 0.269 ps a code. The other is a stall that
the recurrence does not show: e_k rose by only 0.04 ps from edge 10 to edge 11 (0.52 to
0.56 ps), where about 0.2 ps was due, and the detector still called early at 0.56 ps, below the
0.65 to 0.74 ps at which it had turned up before.

Attempt 3 gave the model both of the causes named, each measured at the corner, and kept only
what helped at every corner. gc_bbpd's own deck, run as a staircase about its flip, gives a
hysteresis of 0.201, 0.203 and 0.200 ps at tt, ss and ff (doc/notes/model-kicks.rst). The top
level's own fine slope came from the free run with fine forced 32 codes up at 9 ns through the
logic wrapper and read over six periods clear of a divider edge on each side. It gave 18.27,
17.81 and 14.01 fs a code at tt (band 9, fine 1694 to 1726), ss (band 0, 2432 to 2464) and ff
(band 24, 1950 to 1982), 2.9, 5.0 and 2.0 % below the band row's slope over the same codes
(schematic, hand runs of the bench's functions, build/runs/agree4/probe/free_tt, free_ss and
free_ff, about 145 CPU seconds each). The static slope is thus closer to the model's than the
7 to 11 % of the moving loop's fit, and the difference is not traced.

Each change was first read against the transistor responses of the runs above, which give the
CI run of commit fa4fc1e's figures exactly, with the model rebuilt and rerun from their own
parameter files (build/runs/agree4/study, model only):

=========================== ====== ====== ======
model_error_pct             tt     ss     ff
=========================== ====== ====== ======
as committed (fa4fc1e)      17.8   29.5   10.6
hysteresis                  7.7    11.6   9.7
hysteresis and top slope    12.3   14.8   9.9
=========================== ====== ====== ======

With the hysteresis the model calls three alike as the transistor loop does, meets the
frequency step in the transistor run's state (decisions 000 at ss) and reverses one edge later
than before (edge 11 against the transistor's 12 at ss, 9 against 9 at tt). The top level's
slope made the figure worse at tt and ss and left ff about where it was (9.9 against 9.7 %), so
the bench does not take it and does not run the forced change. The bench as committed then gave the figures below (schematic against the model
fitted at each corner, run folders under build/runs/agree4/).

============================ =========== =========== ===========
Figure                       tt          ss          ff
============================ =========== =========== ===========
run                          tt1         ss1         ff1
bbpd_hysteresis_ps           0.201       0.203       0.203
freq_error_pct               9.7         11.6        8.0
phase_error_pct              1.6         11.1        9.7
model_error_pct (limit 20)   9.7         11.6        9.7
first reversal, trans./model 9 / 8       12 / 11     10 / 10
balance_e_k_ps               -0.25       +0.64       -0.15
balance_trim_codes           -54         -62         -42
cpu_minutes                  24.32       23.46       24.52
============================ =========== =========== ===========

At ss the transistor run is the same as in build/runs/agree3/ss2, edge for edge, because its
start, trim and reference are placed as before. At tt the band rows now come from 25 °C, so the
model's code moved from fine 1694 to 1682 and the step from 2.408 to 2.417 ps. The transistor run
still started at fine 1694 with trim 211 and followed tt2's within 0.012 ps up to edge 11 of the
frequency step. It parted there (+0.244 against -0.080 ps at edge 12), so the phase step met it
in another state. The model met the frequency step at ss after decisions 000, the transistor
run's own, with fine matching on all three edges, and reversed at edge 11, one edge before the
transistor loop. Its worst edge there is edge 11 (+0.200 ps in the model against -0.047 ps).
The bench stays 0.3 and 0.5 CPU minutes above its 24-minute budget at tt and ff, as in the CI
run of commit fa4fc1e (24.4 and 24.5).


Run time
--------

The bench's CPU time is printed as ``cpu_minutes`` (user and system time of the bench and every
simulation it waited for). The machine was shared with other benches throughout.

======================= ======= ======== ====================================================
Run                     CPU min Wall min Part
======================= ======= ======== ====================================================
agree3/tt, 19 edges     23.6    21.8     free ring 125 s, stepped run 1084 s (82 ns)
agree3/ss, 19 edges     not     23.2     free ring 127 s, stepped run 1183 s; the bench
                        printed          failed, so it printed no CPU time
agree3/ff, 20 edges     not     23.5     free ring 130 s, stepped run 1160 s (86 ns); failed
                        printed
agree3/ff2, 20 edges    24.5    22.8     free ring 129 s, stepped run 1144 s
agree3/ss2, 20 edges    23.1    21.4     free ring 128 s, stepped run 1079 s
agree3/tt2, 20 edges    24.4    23.1     free ring 122 s, stepped run 1164 s
agree4/ss1, attempt 3   23.46   22.1     free ring 113 s, stepped run 1104 s, hysteresis
                                         staircase 26 s (CPU)
agree4/tt1, attempt 3   24.32   22.6     free ring 116 s, stepped run 1129 s, hysteresis
                                         staircase 27 s (CPU)
agree4/ff1, attempt 3   24.52   22.4     free ring 116 s, stepped run 1143 s, hysteresis
                                         staircase 29 s (CPU)
w2_tt, 25 edges, 0.5 ps 52.5    52.8     free ring 275 s, stepped run 2594 s (106 ns)
w2_ss, 25 edges, 0.5 ps about   52       stepped run 2563 s; the bench failed, so it printed
                        52               no CPU time
s1_ff, 25 edges, 1 ps   30.2    30.2     free ring 192 s, stepped run 1385 s
s1_tt, 25 edges, 1 ps   26.3    26.2     free ring 125 s, stepped run 1161 s
======================= ======= ======== ====================================================

The agree3 runs are of the 19- and 20-edge layouts at the 0.5 ps step and the w2 and s1 runs of
the 25-edge layout. The CI run of commit 707713c printed 30.4, 30.0 and 31.2 CPU minutes at tt,
ss and ff for 25 edges.

The stepped run now holds 20 edges against 25: five of rest, thirteen for the frequency step
and two for the phase step. At about 57 CPU seconds an edge (14 CPU seconds a nanosecond on this
machine), it takes about 19 of the bench's 24.5 CPU minutes. Blocks, free ring and model take
the rest, of which the 1474 model runs take about 7 s. The architecture's 22 minutes allow about
16 edges. Those would hold the rest and the phase step but not the frequency response as well,
which took 13 edges on transistors at ss (first reversed decision at edge 12, the last of the
window, in build/runs/agree3/ss2 and agree4/ss1): the loop needs about 9 codes for the 8 LSB
step, because a code moves its ring 2 to 5 % less than the model's band row says on the free
top level (7 to 11 % in a fit of the moving loop), and gc_bbpd's hysteresis holds its call an
edge longer (see Attempts at ss). A window of 13 edges has no margin at ss, so a run there can
still fail for want of a reversal. Measuring the band rows at the corner's temperature only
saves six ring runs (about 20 CPU seconds), and the hysteresis staircase costs 26 CPU seconds.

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

Runs of 25 edges
~~~~~~~~~~~~~~~~

These runs placed the phase step at edge 10 and the frequency step at edge 14, with the
rest gains 4, 2 and 1 LSB a decision from edges 0, 3 and 5, and compared the model run picked
by its decisions alone over 4 and 11 edges. All figures are from the transistor schematic and
from the model fitted at the same corner, with the balance found with gc_div's own output stage (``loop.bbpd_flip``) and the top level at a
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
