Agree bench
===========

The agree bench compares the model with the transistor loop on one reference frequency step,
with the model fitted at the bench's own corner. It measures the blocks as the model bench does
(bands, delay line, both detectors, the divider's delay and the mux residue), writes the model's
parameter file and runs the model from it. Nothing is shared with the model bench and nothing is
cached. The noise budget is left out, because both loops run without noise here.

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
* six injected edges pass at the nominal period (the first meets the free ring, the next ones
  ring out while fine reaches the bang-bang detector's balance, the last two are the rest);
* from the seventh edge on, the reference period is longer by N times 8 LSB of the model's fine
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

A reference phase step is not compared. In the model the next injection absorbs it whole
(review finding R12), so it tests nothing there. The transistor ring keeps part of its state
across an injection, which the first injected edges of the run show (see the results).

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
took back nothing. The ring keeps part of its own timing across an injection, so about half of
a phase error in one cycle is carried into the next with the opposite sign. The loop bench's
locked run at tt rings out the same way after its first injection (e_k 3.22, -1.04 and 0.55 ps,
build/runs/int/loop_h_tt). The model restarts the ring whole at every injection, so it cannot
show this, and a reference phase step is not absorbed at the next injection on transistors
either. You can read the share carried from the second edge after the step in the bench's
output.

The bench now starts the transistor loop at its own balance (trim 321 at tt against the model's
357, so the model's bang-bang balance lies some 3.8 ps of delay line from the transistor
loop's) and gives it six edges of rest. In that run (build/runs/agree/tt4) fine walked up five
codes from 1696 and the detector first reversed on the sixth edge, so the step landed on a loop
at rest. ``signoff sim`` stopped the bench after 30 minutes, in the fifth edge after the step,
so no figure came from it.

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
=============================== ======= ======== ============================================

The stepped run costs about 20 CPU seconds a nanosecond. With six edges of rest and eleven after
the step it simulates about 75 ns, so the bench needs about 40 minutes a corner, against its
15 (30 with the configuration's patience). Neither ss nor ff has been run.
