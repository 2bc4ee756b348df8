Agree bench
===========

The agree bench compares the model with the transistor loop on one reference frequency step,
with the model fitted at the bench's own corner. It measures the blocks as the model bench does
(bands, delay line, both detectors, the divider's delay, the mux residue and the ring's carry
across an injection), writes the model's parameter file and runs the model from it. Nothing is
shared with the model bench and nothing is cached. The noise budget is left out, because both
loops run without noise here.

How the step is run
-------------------

The model gives the band and fine code for 4 GHz and the trim code at which its bang-bang
detector balances where its aperture detector flips. The whole top level then runs free at that
code for 9 ns, and fine moves by the difference between its period and 250 ps. The same run
gives the ring's Nth edges, so the reference is placed to meet one of them, and the divider's
delay behind fb. With that delay and the flip of gc_bbpd on the reference path (the loop bench's
balance search), the transistor run gets its own trim code, at which its bang-bang detector
balances with e_k at 0. Each loop holds its own trim.

The transistor run then starts in lock:

* the reference starts high and falls at 1 ns, so that the logic's first lck rise sets inj_en
  one count before the first reference edge, and the first edge is injected;
* fourteen injected edges pass at the nominal period (the first meets the free ring, the next
  ones ring out while fine reaches the bang-bang detector's balance, the last two are the rest);
* from the fifteenth edge on, the reference period is longer by N times 8 LSB of the model's fine
  slope (2.41 ps at tt), and 11 edges follow.

The model runs from its own rest at its own codes with the same step. Its bang-bang loop rests
in a limit cycle of four cycles, and the point of that cycle at which the step lands moves the
response by up to 0.45 ps at tt, a fifth of the step. The model is therefore run with the step
at eight successive cycles, and the run whose decisions (and then e_k) on the three edges
before the step match the transistor run's is compared.

Both responses are e_k less the mean of the two edges before the step. ``model_error_pct`` is
the worst difference over the 11 edges from the step, as a percentage of the step. The response
has run its course when the bang-bang detector first calls the other way after the step; the
bench fails when the transistor run does not reach that point.

Gears and trim
--------------

In MDLL mode the fine loop moves 1/8 LSB a decision, so an 8 LSB step takes 64 reference cycles,
about 82 CPU minutes of transistor run at tt. Both loops therefore get the wide gear's gains
(kp 15, ki 8) in the narrow gear's register, one LSB a decision, and the step ends in about nine
cycles. Trim is held at its preset in both loops (the override bit of the control register),
because a trim that starts off its balance walks one code every four cycles through the
response.

Time-step stall
---------------

At tt the first stepped run stopped with "Timestep too small" at 12.2085 ns, the corner of the
second reference edge's ramp, with the trouble reported on the code drivers' supply branch. It
stopped there again with every corner of the reference moved 0.5 ps or ±2 ps, with the corners
on whole picoseconds, with a pulse source in place of the pwl, with 1 ohm in series with the
code supply (trouble then on the logic's output bridge) and with gear integration. The same
deck passed that corner with a 0.9 ps largest step, and with reltol 1e-4 at the 1 ps step
(folders build/runs/agree/devA to devH). The bench runs at reltol 1e-4 and, on a stall, repeats
the run at a 0.9 ps largest step. The two settings read the first injected edge's e_k 0.1 ps
apart (0.97 and 0.87 ps), and 0.4 to 0.5 ps from the stalled run's 1.37 ps, which is why every
response is read against its own rest.

What is not compared
--------------------

A reference phase step is not compared. The first model absorbed it whole at the next
injection (review finding R12), so it tested nothing there. With the carry the model rings it
out as the transistor ring does, so a phase step could now be compared, at the cost of a second
stepped transistor run.

The release of an 8-code trim offset is not run. Trim steps back one code every four decisions
in the wide gear and every sixteen in the narrow gear, so its response takes at least 32
reference cycles, about 41 CPU minutes of transistor run at tt, against the bench's 15 minutes.

Results
-------

All figures are from the transistor schematic and from the model fitted at the same corner.

The first run at tt (build/runs/agree/tt3, four edges of rest, the model's trim 357 on both
loops) did not reach rest before the step. Its bang-bang detector called the ring early on all
15 edges while fine walked from 1697 to 1711, so the transistor detector balances more than
1 ps of e_k above the model's. The responses, e_k less the rest in ps, were:

=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
Edge from step  0      1      2      3      4      5      6      7      8      9      10
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
transistors     -2.154 -1.028 -1.163 -0.798 -0.712 -0.366 -0.228 +0.021 +0.184 +0.459 +0.629
model           -2.257 -2.257 -1.956 -1.655 -1.354 -1.053 -0.752 -0.451 -0.150 +0.151 +0.147
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======

That gave model_error_pct 51.0 against the specification's 20, and the bench failed because the
transistor response did not reverse within the run. The walk explains the slow tail but not the
second edge. There the transistor loop had taken back 1.13 ps of the 2.41 ps step in one
reference cycle, where one LSB of fine moves e_k by about 0.15 ps in half a cycle, and the model
took back nothing. The ring keeps part of its own timing across an injection, so part of a
phase error in one cycle is carried into the next with the opposite sign. The loop bench's
locked run at tt rings out the same way after its first injection (e_k 3.22, -1.04 and 0.55 ps,
build/runs/int/loop_h_tt). The model of that run restarted the ring whole at every injection,
so it could not show this.

The bench now starts the transistor loop at its own balance (trim 321 at tt against the model's
357, so the model's bang-bang balance lies some 3.8 ps of delay line from the transistor
loop's) and gives it six edges of rest. In that run (build/runs/agree/tt4) fine walked up five
codes from 1696 and the detector first reversed on the sixth edge, so the step landed on a loop
at rest. ``signoff sim`` stopped the bench after 30 minutes, in the fifth edge after the step,
so no figure came from it.

Second attempt, with the carry
------------------------------

The block runs now include the ring's carry across an injection, and the model carries that
share of each cycle's error into the next (doc/notes/model-injection-carry.rst). At tt the
bench's ring code was band 9, fine 1694, and the window runs read injection_carry -0.367 five
periods after the injection (-0.316 after one). The model's trim was 376 and the transistor
loop's 340.

The first run with the carry (build/runs/carry/agree_tt, six edges of rest) met a loop that was
still walking. Its detector called the ring early on the first 16 edges while fine walked from
1689 to 1704, because the transistor detector balanced near e_k of +1 ps where the bench had
placed its balance at 0. It gave model_error_pct 24.1 with rest_reached 0. Its first edges
(0.973, -0.871 and 0.124 ps, with fine one code higher each cycle, about 0.30 ps of e_k) give a
carry of -0.38 on the whole top level, close to the window runs' -0.367.

With ten edges of rest (build/runs/carry/agree_tt2) fine walked up to 1695, the detector first reversed on the eighth
edge, and the three edges before the step read bb_early 0, 0 and 1, as in the model run that
was picked. The responses, e_k less the rest in ps, were:

=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
Edge from step  0      1      2      3      4      5      6      7      8      9      10
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
transistors     -2.446 -1.198 -1.606 -0.955 -0.918 -0.634 -0.484 -0.207 -0.031 +0.204 +0.324
model           -2.451 -1.304 -1.424 -1.078 -0.904 -0.666 -0.452 -0.229 -0.009 +0.212 +0.127
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======

That gives model_error_pct 8.2 against the specification's 20, and both responses ran their
course (the first reversed decision came at edge 10 on transistors and 9 in the model). The
worst difference is at the last edge, after the model's detector had reversed and before the
transistor's reversal had reached e_k. The model run again on the same parameter file with
injection_carry 0 gives 44.0 against the same transistor response
(build/runs/carry/agree_tt2_carry0), so the carry takes the figure from 44.0 to 8.2.

The same bench at ss (build/runs/carry/agree_ss, ten edges of rest, band 0, fine 2432,
injection_carry -0.219, the model's trim 443 and the transistor loop's 396) gave no figure. Fine walked up from 2464 to
2471, the detector first reversed on the eighth edge, and fine was still falling (bb_early 0,
0 and 0) when the step came, so rest_reached was 0 and the model's closest run read 0, 0 and 1.
After the step fine climbed on every one of the 11 edges from 2468, and the bench failed
because the transistor response did not run its course. The responses, e_k less the rest in ps,
were:

=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
Edge from step  0      1      2      3      4      5      6      7      8      9      10
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
transistors     -2.736 -1.917 -1.902 -1.604 -1.503 -1.157 -0.998 -0.739 -0.583 -0.300 -0.124
model           -2.489 -1.675 -1.551 -1.277 -1.036 -0.788 -0.541 -0.294 -0.047 +0.200 +0.142
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======

The worst difference, 22.3 % of the 2.41 ps step, is not a figure of the bench, because the
step met a loop that was not at rest. The transistor response lies 0.24 to 0.54 ps below the
model's throughout, which the falling fine before the step accounts for in part. The second
edge took back 30 % of the first on transistors and 33 % in the model, so the carry measured at
ss holds on the top level as well.

The bench now gives the transistor loop fourteen edges of rest. A run of that version at ss
(build/runs/carry/agree_ss14, started through a study configuration in the run folder that only
sets the count of rest edges) reached rest: fine turned back at the eighth edge, fell for three,
rose for three, and the three edges before the step read bb_early 1, 1 and 0, as in the model
run that was picked. The responses, e_k less the rest in ps, were:

=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
Edge from step  0      1      2      3      4      5      6      7      8      9      10
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
transistors     -2.397 -1.603 -1.651 -1.259 -1.111 -0.856 -0.696 -0.415 -0.234 +0.013 -0.087
model           -2.327 -1.787 -1.604 -1.342 -1.098 -0.851 -0.604 -0.357 -0.110 +0.137 +0.080
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======

That gives model_error_pct 7.6 at ss, and both responses first reversed at edge 9.

The bench as it stands, with fourteen edges of rest, gave model_error_pct 10.7 at tt
(build/runs/carry/agree_tt3, injection_carry -0.367). Its rest followed the same pattern as at
ss, and the three edges before the step read bb_early 1, 1 and 0 in both loops:

=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
Edge from step  0      1      2      3      4      5      6      7      8      9      10
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
transistors     -2.428 -1.438 -1.727 -1.116 -1.072 -0.772 -0.629 -0.347 -0.176 +0.075 -0.050
model           -2.376 -1.456 -1.492 -1.177 -0.991 -0.758 -0.542 -0.320 -0.100 -0.184 -0.149
=============== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======

The worst difference is at edge 9, one edge after the model's detector reversed (edge 8) and
at the transistor detector's own reversal. ff has not been run.

Run time
--------

The bench's CPU time is the user and system time of the whole ``signoff sim`` process tree on
the shared machine, with two ngspice runs at once.

=============================== ======= ======== ============================================
Run                             CPU min Wall min Part
=============================== ======= ======== ============================================
tt3, 15 edges                   32.6    28.7     blocks, model and free ring (206 s) 6.4,
                                                 stepped run 22.3 (1340 s)
tt4, 17 edges                   not     30.0     stopped by ``signoff sim`` at 53.6 ns of the
                                known            74.7 ns run
carry/agree_tt, 17 edges        27.5    25.3     stepped run 19.5 (1167 s)
carry/agree_tt2, 21 edges       30.3    27.3     stepped run 22.6 (1353 s)
carry/agree_ss, 21 edges        30.8    27.9     stepped run 23.3 (1396 s)
carry/agree_ss14, 25 edges      41.3    39.8     stepped run 34.7 (2083 s)
carry/agree_tt3, 25 edges       41.0    38.0     stepped run 31.8 (1906 s)
=============================== ======= ======== ============================================

With fourteen edges of rest and eleven after the step the stepped run simulates about 107 ns.
At ten edges (91 ns) it took 1353 s at tt and 1396 s at ss, about 15 seconds a nanosecond with
the machine shared, and at fourteen 1906 s at tt and 2083 s at ss. The bench therefore needs 35 to 45 minutes a
corner, against the plan's 15, and its configuration allows 50.
