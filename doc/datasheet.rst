gullclock datasheet
===================

gullclock multiplies a 250 MHz reference by N = 14 to 19 into a 3.5 to 4.75 GHz transmit clock
on ASAP7 at 0.7 V ±5 % over 0 to 100 °C. Every transistor figure below comes from a simulation
of the schematic with estimated wire loads (0.15 fF on every local net, four times that on
every net between blocks); nothing is drawn or extracted. Model figures come from the
real-number model and say so. Each figure names the bench that made it. Unless a row says
otherwise, the figures are from the CI run of commit 0e56d70 (``signoff run`` in a clean
clone with an empty HOME, the whole configuration at tt, ss and ff). You can run one bench at
one corner with ``signoff sim signoff/gullclock.toml BENCH --corner CORNER``.

Closed loop
-----------

The loop bench runs the two-run form. It finds its presets at the corner from short gc_dco
runs, then runs the top level free from its presets with the reference held off (the ring's
period, the divider's delay and the ring's Nth edge) and the reference path alone with the
ring's loads at two trim codes. An 8-cycle transistor run with injection on at the presets
fits the settling run's ring: its period there, the divider's delay and the Nth fb edge's
ramp. gc_apd's flip is found by replaying that run's own cmp_ref, cmp_fb and apw into it (apd
flip below). The settling run has that behavioural ring and divider, with the aperture
detector's decision taken at the flip, the reference buffer, delay line and bang-bang detector
as transistors, the logic co-simulated and no jitter. It starts in TRACK with fine 10 LSB and
trim 8 codes off the presets and runs until trim settles and a window of 16 reference cycles
is complete. Two transistor runs, every block as transistors and the logic co-simulated, then
judge the loop. One runs 7 reference cycles from the settled codes and judges the last four.
The other runs 6 cycles beside the settling run from fine 20 LSB and trim 8 codes off the
presets, started with the e_k that the fine offset gives, and must see bb_early 0 and
apd_early 1 in every cycle from the third on, with both codes moving back. Each transistor run
places its reference from the free run's Nth edge, moved by the fine slope
(doc/notes/loop-bench-time.rst).

===============================  ==========  ==========  ==========  ==========  =================
Figure                           tt          ss          ff          Limit       Run
===============================  ==========  ==========  ==========  ==========  =================
locked                           1           1           no figure   1           settling and
                                                                                 transistor runs
settled after (reference cycles) 272         183                                 settling run
trim, settled (code)             325.00      385.00                              settling run
trim margin                      36.4 %      24.7 %                  ≥ 10 %      settling run
period error                     0.74 ps     0.99 ps                 ≤ 3 ps      transistor run
reference spur                   -62.5 dBc   -49.0 dBc               ≤ -35 dBc   transistor run
power, analog blocks             0.44 mW     0.36 mW                 ≤ 8 mW (tt) transistor run
output duty cycle                49.9 %      49.4 %                  45 to 55 %  transistor run
worst e_k                        0.28 ps     0.47 ps                 < T/8       transistor run
detector and code signs right    1           1                       1           transistor run
                                                                                 from offsets
gc_apd's flip on the loop's      -0.17 ps    +0.06 ps    -0.35 ps    ±0.5 ps     replay of the
own edges (e_k)                                                                  injection fit
===============================  ==========  ==========  ==========  ==========  =================

The realignment now rests within 0.5 ps of e_k = 0 at every corner that ran, because gc_apd
compares two enabled copies of the mux's own gate with the same load (review finding D1).
In the first loop it rested at +2.41 / +4.20 / +1.23 ps, which set period errors of 3.14 /
6.16 / 2.59 ps.

At ff the CI run found the flip (-0.35 ps) and then stopped: the settling run stalled at its
first time point, 20 ps after the start, and the bench could not read the empty logic log
that such a run leaves. A stall at the start is now continued like any other, at the next
smaller time step, which at ff passes the start (5 ps and below, tried on the CI run's own
deck). The ff column has no further figure until the next CI run.

Blocks
------

Each block bench drives every code through the kit's BUFx2 logic cell on a supply of its own,
and the block's inputs through the loop's own neighbouring blocks or copies of them. The dco
rows are judged at 0 and 100 °C at each corner, and the table gives the worse end.

================================  =====================  ==========  ==========  ==========  ========
Figure                            Bench                  tt          ss          ff          Limit
================================  =====================  ==========  ==========  ==========  ========
DCO lowest frequency (worse end)  dco                    2.44 GHz    1.83 GHz    3.31 GHz    ≤ 3.5
DCO highest frequency (worse end) dco                    6.05 GHz    5.13 GHz    7.13 GHz    ≥ 4.75
Least band overlap                dco                    89.1 %      87.7 %      91.3 %      ≥ 10 %
Fine LSB about the 4 GHz code     dco                    162 ppm     95.7 ppm    264 ppm     ≤ 100
Fine half-span less its need      dco                    8.1 %       8.4 %       4.4 %       ≥ 0
Mux residue, open loop            dco                    -1.72 ps    -2.29 ps    -0.36 ps    ±0.3 ps
fb / ref_inj rise, 20 to 80 %     dco, 100 C             21.9 /      26.4 /      18.4 /
                                                         21.7 ps     26.4 ps     18.4 ps
cmp_fb less cmp_ref fall skew     dco, 100 C             -0.03 ps    -0.01 ps    -0.02 ps
Delay line range                  dly                    53.72 ps    64.06 ps    50.17 ps    ≥ 40 ps
Delay line largest step           dly                    0.119 ps    0.133 ps    0.115 ps    < 0.5 ps
Delay line monotonic              dly                    1           1           1           1
Detector offset, worst of 20      apd                    0.93 ps     1.00 ps     1.07 ps     ≤ 2 ps
Detector offset, nominal          apd                    -0.14 ps    +0.20 ps    -0.50 ps    ±0.5 ps
Detector kickback                 apd                    0.003 ps    0.003 ps    0.002 ps    ≤ 0.1 ps
Decision after the later edge     apd                    56 ps       84 ps       46 ps       ≤ 1 ns
Divider count errors, N = 14..19  div                    0           0           0           0
sel margin to the fb edges        div                    0.090 T     0.072 T     0.100 T     ≥ 0.125 T
================================  =====================  ==========  ==========  ==========  ========

The ss column of the dco rows is from 100 °C alone, and the ff column of the apd rows is from
the apd bench's own run at ff (doc/notes/apd-strongarm.rst), because both the dco run at ss and
0 °C and the apd run at ff ran out of their minutes in the CI run. Both now have more minutes.
The dco rows that miss are the fine LSB at the carry into bit 8 of the rebuilt fine cells
(doc/notes/dco-fine-units.rst) and the open-loop mux residue, whose cause in the open-loop run
is not found yet; the loop itself rests at the detector's flip within 0.5 ps. The sel margin
misses because the window's close comes from ck behind Rmx (doc/notes/div-window-close.rst).
The dco bench's seeded residue, settling, supply and kick runs take most of its CPU time, so
they run only in ``make dco-long``. Their last figures, from the runs of the repairs, are in
doc/notes/dco-floating-plates.rst (period change 0.2 to 3.5 ppm from 5 to 50 ns, against
25 ppm) and doc/notes/dco-carry-kick.rst (kick 1.9 to 11 ps, against 0.2 ps).

Model and noise budget
----------------------

The model bench measures the blocks at its corner with short transistor runs, estimates the
ring's and the reference path's random jitter from impulse sensitivity (charge kicks in one
transient) and ``.noise`` at bias points along the cycle, writes the model's parameter file and
runs the model. These jitters are estimates and not a noisy simulation.

=====================================  ==========  ==========  ==========  =====================
Figure                                 tt          ss          ff          Run
=====================================  ==========  ==========  ==========  =====================
ring white jitter a period (estimate)  0.272 ps    no figure   0.262 ps    model bench, noise
ring flicker, cycle to cycle           0.0026 ps   no figure   0.0027 ps   model bench, noise
gc_refbuf jitter an edge (estimate)    0.059 ps    no figure   0.050 ps    model bench, noise
divider delay, fb to fb_div            41.7 ps     no figure   30.6 ps     model bench
=====================================  ==========  ==========  ==========  =====================

At ss the CI run's characterisation stopped on a slow band that gave too few edges in 2 ns;
the slowest code now runs for 3 ns. The model run itself failed at tt and ff, because the loop
did not lock with the divider as built (below), so the model's rows give no figure.

The model exposed one fault of the design. gc_div holds fb_div high for one ring period, so in
ACQ the bang-bang detector reads early only about one decision in N, fine runs toward the fast
end, and the model locks from cold only where the band search leaves the ring near its target
(doc/notes/model-acq-detector.rst). A divider that holds fb_div for floor(N/2) periods locks
every N from 14 to 19 in the model (study run with typed-in nominal parameters: cold start
6.50 µs, 0 slips and 0 losses of lock through the 0 to 100 °C ramp, 0.45 ps integrated jitter
as an estimate, 0.62 MHz tracking bandwidth). That divider is not built, so the model run fails
and its rows stand in ``signoff/pending``.

Logic
-----

The logic testbench (``benches/logic.py``) closes gc_ctrl's loops around the model with the
divider as built. It runs 13 cases and found 10 failed checks, all of them the divider fault
above: cold start at N = 14, 15, 17, 18 and 19, the relock after a 3 % jump, the write of a new
N and the start from a 3 % frequency error do not lock. The same 13 cases pass with the
half-duty divider as a study. The Icarus reset test of the whole logic finds no unknown output
after reset. The loss-of-lock rule is four 64-cycle windows in a row, each with at least 48 like
decisions the same way, or a code at an end (doc/notes/logic-loss-of-lock.rst).

Registers
---------

.. include:: notes/logic-registers.rst
   :start-after: Register map
   :end-before: State codes

Supply sensitivity
------------------

About 80 % of the ring's delay is RC, so its frequency follows the supply. The dco bench's
supply runs (``make dco-long``) gave 2911 ppm per 1 % of supply at tt and 100 °C at the 4 GHz
code, which is 11.6 ps of e_k per 1 % over a reference cycle at N = 16. A supply error of about
0.086 % (0.60 mV) held over a reference cycle moves e_k by 1 ps. That run was made while the
fine DAC was being rebuilt (doc/notes/dco-fine-units.rst) and is not from the CI run.

Run time
--------

The CI run of commit 0e56d70 took 88.7 minutes wall and 562 CPU minutes (user and system) for
the whole of ``.ci/run`` on 8 cores, against the budget of 45 minutes and 200 CPU minutes, so
on a 2-core machine it would not finish within CI's 120 minutes. The loop bench took 88.3
minutes at tt and 83.8 at ss beside the other benches (1.21 and 1.29 minutes a reference
cycle on transistors), the dco bench 17 to 26 minutes a corner and temperature end, the
model bench's characterisation 6 to 13 minutes, and the dly bench 4.6 to 13.4 minutes. The
repaired blocks carry about three times the devices of the first loop's, and every code now
passes a kit driver. The budget stands in ``signoff/pending`` (review finding D7).

Plots
-----

``doc/img/phase_noise.png`` shows the phase noise by source of the model bench's noise budget
at tt (an estimate), made by ``tools/plot_noise.py``. ``doc/img/loop_settling.png`` and
``doc/img/dco_tuning.png`` were made by ``tools/plots.py`` from the first loop's runs and show
the design before the repairs of this revision. ``make plots`` redraws all three from the
sign-off run's folders.

Not met
-------

Every row that is missed or not built stands in ``signoff/pending`` with its best figure and
its reason, and CI prints that list. The datasheet does not repeat it.
