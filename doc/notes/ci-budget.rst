Sign-off run time
=================

``signoff run`` must finish within 45 minutes wall and 200 CPU minutes on 8 cores, so that CI
lands within its 120 minutes on a 2-core machine. The CPU budget is still missed. The figures
below are for the whole of ``.ci/run`` in a clean clone with an empty HOME, measured with
``/usr/bin/time -v`` (user and system time).

Attempts
--------

======= ========== ======== ======== ======================================================
Attempt Commit     Wall     CPU      Change
======= ========== ======== ======== ======================================================
0       1fffecf    71.1 min 390 min  the settling run stalled at every corner, the agree
                                     bench outside CI
1       707713c    52.5 min 323 min  settling run paced over each code change, signs run
                                     folded into the locked run, agree bench in CI at a
                                     0.5 ps step
2       fa4fc1e    43.1 min 268 min  agree run cut from 25 to 20 transistor edges, the dco
                                     bench's code search, fine steps, kicks and settling
                                     sharing runs and its sweeps at a 2 ps step
======= ========== ======== ======== ======================================================

By bench, in CPU minutes a corner at commit fa4fc1e (tt / ss / ff):

===== ============================ ================================================
Bench CPU minutes                  Largest part
===== ============================ ================================================
loop  30.8 / 29.3 / 34.3           injection fit and locked run, about 14 each
agree 24.3 / 23.3 / 24.4           20 transistor edges, about 57 CPU s an edge
dco   18.2 / 17.1 / 17.3           the settling run at 100 °C, 1 ps for 104 ns
model 6.5 / 5.8 / 6.6              block decks and the noise budget
div   3.0 / 2.2 / 3.2              and 2.0 with fast passives at ss
dly   2.4 / 2.6 / 2.5
apd   1.9 / 2.0 / 1.9
===== ============================ ================================================

Two cuts were tried and not kept:

* A settling run with its ring and divider fitted to gc_dco and gc_div decks and gc_apd as
  transistors, in place of the 8-cycle injection fit, saved about 4 CPU minutes a corner, but
  its bang-bang balance lay 0.6 ps of e_k from the top level's and the locked run then failed
  loop_signs at tt and ss (loop-block-settle.rst).
* The kit's BUFx2 code drivers are 132 of the top level's 538 devices. A cost probe with a
  2-device inverter stage and inverted bridge levels stopped with "Timestep too small" 0.11 ns
  into the locked deck from its initial conditions (build/runs/integ/drvB), where the deck as
  it stands ran 6 ns in 79 CPU seconds (build/runs/integ/drv). It was not pursued.

The loop and agree benches hold 62 % of the total. Their top-level runs (the free rings, the
injection fit, the locked run and the agree run) come to about 46 reference cycles a corner,
about 140 in all at roughly one CPU minute each. With everything else as it stands, the 200
minutes leave room for about 70. The next cuts are the injection fit (once the settling
run's bang-bang balance matches the top level's) and a cheaper top level.

Attempt 3
---------

The CI run of commit 0884580 took 35.5 minutes wall and 218.6 CPU minutes. Its changes were
the kit's INVx2 output stage as the code driver behind an ideal inversion (code-driver.rst), a
reference that falls at 1 ns so that the loop bench's transistor runs inject from their second
edge and skip three cycles (loop-bench-time.rst), and a dco bench that shares its runs
(dco-bench-time.rst). In CPU minutes for tt / ss / ff: loop 25.1 / 23.6 / 27.3, agree 21.0 /
20.5 / 21.4, dco 11.0 / 11.4 / 11.3, model 7.6 / 6.3 / 7.0. That run ended SIGNOFF FAIL,
because model_agreement missed at ss (29.9 %) where the pending list had dropped it after runs
with the former driver, and a pending row for model_carry_lock had nothing under it. The
pending list was corrected from that run and was not run again in CI.

A clean-clone run of ``.ci/run`` at commit 5a5a092, which adds gc_mdll's fb_div pin, took 44.8
minutes wall and 272.8 CPU minutes on the development machine. Every bench ran 10 to 27 % slower
than in the CI run of commit 0884580, the dly and apd benches too, which that commit does not
touch (dly 2.3 / 2.2 / 2.0, apd 1.9 / 2.0 / 1.9 CPU minutes). Its other figures, in CPU minutes
for tt / ss / ff: loop 31.2 / 29.9 / 34.1, agree 27.0 / 26.2 / 26.9, dco 13.5 / 13.7 / 13.6,
model 9.6 / 8.1 / 8.7, div 3.1 / 2.2 / 3.6 and 2.0 with fast passives. The loop bench's
free-ring deck at tt (7.2 ns of the whole top level) took 108.6 CPU seconds with the pin and
104.6 with the former gc_div and gc_mdll when the two ran side by side, and 88.1 with the pin
and 89.2 without the logic's input on it in a later pair, so the pin's own cost lies within the
spread of the machine's speed. A second clean-clone run, at commit f607e99, took 41.0 minutes
wall and 252.1 CPU minutes, with the same code in every bench (dly 2.0 / 2.1 / 1.9 and loop
28.4 / 27.3 / 31.6 CPU minutes).

A clean-clone run at commit f30998a, which adds the loop bench's warm start
(loop-warm-start.rst), took 46.7 minutes wall and 293 CPU minutes (spec check 43.5 minutes,
faults 2.6), so the wall budget is missed as well. The loop bench took 40.5 / 38.5 / 43.7 CPU
minutes at tt / ss / ff, of which the warm start's two runs took 10.0 / 9.5 / 10.3, and its wall
time rose to 43.4 / 41.2 / 43.5 minutes, because its settling run then took 21 to 23 minutes
beside the other benches. A run at commit bdcd6b2, whose
only change in code is how the warm start calls its free run, took 51.7 minutes wall and 334
CPU minutes (spec check 48.8 minutes, faults 2.0) with the same figures.
