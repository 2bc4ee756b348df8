Carry across an injection
=========================

The transistor ring keeps part of its own phase when the mux passes the reference in place of
its Nth edge. About a third of the phase error of one cycle is carried into the next, with the
opposite sign. The injected mx edge itself moves 1.16 ps for each ps that the reference moves
(the slope of the mux residue), and the ring's next few edges add the rest. Which nodes hold
the memory has not been traced. The loop bench's locked run at tt rings out the same way after
its first injection (e_k 3.22, -1.04 and 0.55 ps), and so does its injection fit (-1.8, +0.77
and -0.23 ps). Both read a carry of about -0.38 when the constant part of e_k is taken out.

The first model restarted the ring whole at every injection, so a phase error was gone by the
next cycle and the agree bench could not match the transistor loop's second edge after a step.
With the carry the agree bench of that time, on a frequency step alone at a 1 ps step, gave a
model_error_pct of 10.7 at tt and 7.6 at ss. The bench now compares a phase step and a frequency
step at the loop bench's 0.5 ps step, and its figures are in doc/notes/agree-bench.rst.

The model term
--------------

The model places the ring's first edge after an injection at

   t_next = t_mux + mux_residue_ps + injection_carry·(t_nth - t_mux) + T

where t_nth is the ring's own Nth rise and t_mux the time at which the mux passed the reference.
With the reference inside the window, t_mux is the reference edge, so the next cycle's error is

   e_k+1 = injection_carry·e_k + (N·T + mux_residue_ps - T_ref)

The edge that the injection emits is still t_mux + mux_residue_ps, and the checks of a locked
cycle are unchanged. ``injection_carry`` is read from the parameter file and must lie between
-1 and 1. A file without it, such as the typed-in ``tests/cases/model_nominal.params`` of the
logic testbench, is read with 0, which restarts the ring whole.

You can check the term with scenario ``warm`` and ``+phase_step_ps=2``. On the nominal file with
``injection_carry -0.36`` added (band 12, fine 2076, trim 199 held, no noise, folder
build/runs/carry/modelcheck), e_k rested near +0.19 ps and then read -1.810, +0.911, -0.069 and
+0.284 ps from the step on, as the equation gives. With 0 it read -1.741 and then its rest.

How it is measured
------------------

The model bench's window runs for the mux residue (``model.injection``) inject ref_inj through
gc_refbuf at 1.5 ps either side of the ring's own Nth fb edge, with gc_dco and the real window.
From each run the bench takes the fb rises after the injection less ref_inj. Against the
placement (ref_inj less the ring's own edge) these phases have slope -injection_carry, because a
ring restarted whole keeps them whatever the placement and a ring that ignores the injection
moves them against it. The window runs now go on to the fifth fb rise after the injection, and
the bench prints the carry read at each of the five.

The carry settles over a few periods, and at tt it then creeps by about 0.0005 a period. The
runs below are from the schematic, at tt with band 8 and fine 2048, and at ss with
band 0 and fine 2432 (the agree bench's code there). Each run folder is under build/runs/carry.

============================= ======= ======= ======= ======= ======= ======= ======= =======
Periods after the injection   1       2       3       4       5       8       12      16
============================= ======= ======= ======= ======= ======= ======= ======= =======
tt, ±1.5 ps, model_tt         -0.308  -0.336  -0.349  -0.355  -0.358  -0.361  -0.363  -0.365
tt, ±1.5 and ±4 ps, dev2      -0.306  -0.334  -0.347  -0.353  -0.356  -0.359  -0.359  -0.360
ss, ±1.5 ps, dev_ss           -0.142  -0.179  -0.200  -0.212  -0.219  -0.225  -0.227  -0.227
============================= ======= ======= ======= ======= ======= ======= ======= =======

The bench reads the fifth period, which puts the figure 0.007 to 0.008 short of the next count's
Nth edge (16 periods on), where the next e_k is taken. Reading the Nth edge made each window run
32.5 CPU seconds against 14.3 for the fifth and 11.4 for the former length (folder
build/runs/carry/timing). Over ±4 ps the phase is close to linear in the placement, and the
slopes between neighbouring placements at the 16th period were -0.347, -0.365 and -0.364. The
model applies the carry linearly at every placement, also when the reference is passed at the
window's open in INJECT, a quarter period from the ring's own edge, where it has not been
measured.

Effect on the model figures
---------------------------

The model bench measured injection_carry -0.358 at tt (``signoff sim``, folder
build/runs/carry/model_tt2) and -0.223 at ss (build/runs/carry/model_ss). The model was run
again on each parameter file with the carry at 0 (model_tt2_carry0 and model_ss_carry0), which
gives the CI run's figures at both corners.

================= ========== ========== ========== ========== ====================
Figure            tt, -0.358 tt, 0      ss, -0.223 ss, 0      Limit
================= ========== ========== ========== ========== ====================
n_unlocked        0          0          0          0          0
cold_start_us     8.38       6.75       17.32      17.87      ≤ 10 (stretch)
ramp_slips        0          0          0          0          0
ramp_lock_lost    0          0          0          0          0
loop_bw_mhz       0.41       0.83       0.58       0.90       ≤ 25
rj_ps (estimate)  0.465      0.531      0.544      0.604      ≤ 3.5
================= ========== ========== ========== ========== ====================

Every row that gates holds at both corners. The bandwidth falls by half at tt and by a third at
ss, and the jitter estimate by 12 and 10 %. A carry c leaves a frequency error f in e_k as
f/(1 - c), so the bang-bang detector sees 0.74 (tt) and 0.82 (ss) of the error that it saw
before, which explains part of the bandwidth's drop. Neither change has been traced further.

The cold start falls into one of two modes, with or without the carry. TRIM takes about 700
reference cycles when trim walks in the wide gear and about 2200 when the integrator counts its
first 16 cycles as rest and narrows its gear before trim has moved. That happens when e_k still
sits near the aperture detector's flip while fine walks away from it. The model of the first tt
run (build/runs/carry/model_tt, carry -0.365) was started from cold at every ratio at each whole
degree from 20 to 31 °C, and again with the carry at 0 (build/runs/carry/cold_sweep.txt).

=================================== ============ ============
Cold starts (72 each)               Carry -0.365 Carry 0
=================================== ============ ============
mean (reference cycles)             2762         2771
over 2500 cycles (10 µs)            37           32
of them 3000 cycles or more         26           32
=================================== ============ ============

The carry moves some fast starts past 2500 cycles and leaves the mean as it was. A cold start
figure from one ratio at one temperature can land on either side of its stretch limit at any
corner (13.18 µs in model_tt and 8.38 µs in model_tt2, both at tt). At ss the N = 16 start of
model_ss spent 3200 of its 4330 cycles in TRIM, moving trim 183 codes in the narrow gear, and
4467 cycles with the carry at 0 went the same way. The fix belongs in the rest rule of
``gc_trim`` and has not been tried.
