Loop bench run time
===================

CI runs on a 2-core machine within 120 minutes, so ``signoff run`` must stay within about 200
CPU minutes, and the loop bench runs at three corners. The transistor top level costs about
20 CPU seconds for each nanosecond that it simulates at the 1 ps step (681 s for 33.6 ns, a
rerun of the CI run's locked deck at tt, commit 0e56d70), and the loop bench of that commit
simulated about 200 ns of it at each corner, so the bench alone came to more than 60 CPU
minutes a corner.

Runs of the bench
-----------------

The bench runs, in this order, at each corner:

================================ ===========================================================
Run                              What it gives
================================ ===========================================================
gc_dco decks, 2.8 ns each        band and fine presets with the next stages' loads
free ring, 9 ns of the top level the ring's period and fb to fb_div delay after 4.5 ns, and
                                 the Nth edges that place the reference of the runs below
balance decks, 1.2 ns each       delay line slope, ref_inj delay and the bang-bang flip, with
                                 gc_div's own output stage driving fb_div
                                 (loop-balance-div-edge.rst)
injection fit, 8 cycles          the ring with injection on, the divider's delay, the
                                 detectors' flips on their own edges
                                 (loop-fit-injection.rst)
settling run                     behavioural ring, divider and aperture detector, transistor
                                 reference path and bang-bang detector, until trim settles
locked run, 14 cycles            every block on transistors from the settled codes; the first
                                 four cycles are skipped and ten are judged, and every
                                 decision taken where the mux injected is checked against its
                                 own e_k (signs_ok)
================================ ===========================================================

The separate signs run is gone. Its check now reads the locked run itself: wherever e_k lies
more than the loop's dither (one fine LSB over N ring periods plus one trim LSB, 0.36 ps at tt)
from gc_apd's flip, a late ring edge must read apd_early 1 and bb_early 0, and an early one the
opposite. At least two cycles must be judged. The first two reference edges of a run meet no
injection, because the logic sets inj_en only after its first cycles, so only edges that
cmp_ref shows the mux passing are judged. The bench prints signs_cycles, the count judged.

The transistor runs take a largest step of 0.5 ps (loop-locked-stall.rst), which costs about
30 CPU seconds a nanosecond of the top level against 19 at 1 ps.

A larger step does not help. At 2 ps the same deck ran twice as fast but stopped with
"Timestep too small" at 29.2 ns, and a free-running gc_dco deck ran 0.18 % slow (0.04 % at
1 ps, against a 0.5 ps step).

What changed
------------

============================= ============================= ==================================
Run                           Before                        Now
============================= ============================= ==================================
path delays                   two whole-top-level runs of   the free ring's own run at the
                              9 ns, at trims 128 and 384    presets, and two 1.2 ns runs of the
                                                            reference path with the ring's
                                                            loads (the balance deck)
free runs before the          one 9 ns run for each of the  none: the free ring's Nth edge is
injection fit, signs run and  three                         moved by the fine slope in each
locked run                                                  period before it
signs run                     14 cycles, the first 4        12 cycles, the first 4 skipped
                              skipped
locked run                    14 cycles, the first 4        8 cycles, the first 4 skipped
                              skipped
settling run                  6 ps largest step             40 ps, stepping down to 30, 20 and
                                                            6 ps on a stall
                                                            (loop-settle-step.rst)
detector replays              12 halvings, 1.8 ns runs      9 halvings, 1.2 ns runs
preset runs of gc_dco         3.4 ns                        2.8 ns
============================= ============================= ==================================

In the CI run's locked run at tt (commit 0e56d70), e_k read -1.32, 0.94, 0.85 and -0.41 ps in
the first four cycles and stayed within 0.3 ps after them. A locked run of 7 cycles with three
skipped (CI run of commit 49c9836, tt) judged -1.04 ps in its first cycle and reported a period
error of 1.47 ps, so four cycles stay skipped.

A run started on time from the signs offsets takes its first two decisions the wrong way while
e_k rings up to the offset's own (bb_early 1 and apd_early 0 in the CI run's signs run at tt,
commit 0e56d70), and gc_trim steps back in the eighth cycle. A 6-cycle signs run that placed its
reference for the offset's own e_k (CI run of commit 49c9836, tt) still took one decision of
each detector the wrong way after two skipped cycles, and trim did not move. The first
injection meets the free ring's edge one reference period before the edge that placed it, so
it lacks one cycle's error of the offset; twice the offset would be needed, which was not
tried. The signs run is back at 12 cycles, started on time, with four skipped. Fine's
integrator is judged against its own start, which carries the preset's half-LSB rounding.

The injection fit was also tried from the signs offsets, so that one run would serve both. It
read e_k of 4.2 ps at fine 20 codes above the presets (tt, build/runs/int/loop_c), and the
settled transistor run then rested at e_k of 0.85 ps with a period error of 2.48 ps, against
0.97 ps from a fit at the presets. The ring keeps part of its state across an injection (e_k
rang -1.8, +0.77, -0.23 ps about its mean), so e_k far from 0 is not the period's error alone,
and the fit's extrapolation back to 4 GHz missed by about 7 codes. The fit stays at the
presets.

The whole run against its budget
--------------------------------

The CI run of commit ac6e757 took 65.3 minutes wall and 405 CPU minutes on 8 cores. The loop
bench is most of it: its three transistor runs of 8, 12 and 8 reference cycles cost about
36 CPU minutes a corner at the 1 ps step, and the settling run at ff needs a 4 ps step, which
costs it about 22 CPU minutes more. Three ways to cut it were tried and recorded above: the
injection fit from the signs offsets, a 6-cycle signs run and a 7-cycle locked run. Each judged
the start's own state and was taken back. A 2 ps step for the transistor runs stalls, so the
budget of 200 CPU minutes is out of reach while the loop bench runs the whole transistor top
level at three corners, and it stands in ``signoff/pending``.

Two cheaper ways to evaluate the same decks were also tried, and neither saved time:

* A code driver of two devices in place of BUFx2's four (the kit's INVx2, which is BUFx2's
  output stage, behind an ideal inversion of the level). The dco bench at tt took 14.8 CPU
  minutes with it against 14.3 with BUFx2 (folders build/runs/s12/dco_inv_tt and dco_tt), and
  its figures moved by less than 0.4 ppm of fine step. A dco deck took 9857 Newton iterations
  with it against 9742. Runs of the locked deck made side by side later showed an 11 % saving
  on the top level, and the benches now take that driver (code-driver.rst).
* KLU in place of the Sparse solver. Matrix factoring and solving are under 4 % of a dco deck's
  CPU time, and the device evaluation is the rest, so the solver cannot save much. The dco decks
  now take KLU all the same, because it finds an operating point that Sparse does not
  (doc/notes/crossings.rst).

On this machine the device evaluation time of one deck varied by up to 40 % between repeats
(15.3 to 20.0 CPU seconds for band 8, fine 1920 at tt and 0 °C), with the other cores busy, so a
change of less than about a fifth cannot be resolved from single runs.

Cost with one transistor run at 0.5 ps
--------------------------------------

The bench at tt (build/runs/loop/tt1, schematic) took 60.5 CPU minutes and 58.8 minutes wall,
against 56 minutes wall in the last CI run at 1 ps. Each run's time, from its deck and log
(every simulation runs on one thread, so its wall time is its CPU time):

=================== ============= =========================================================
Run                 CPU minutes   Note
=================== ============= =========================================================
gc_dco presets      2.8           9 decks
free ring           3.7           9 ns at 0.5 ps
balance decks       0.7           14 decks with gc_div's output stage
injection fit       14.0          8 cycles at 0.5 ps
detector replays    4.3           27 decks
settling run        10.6          279 cycles, at 4 ps after stalls at 40 to 5 ps
locked run          25.1          14 cycles at 0.5 ps, 1.79 minutes a cycle
=================== ============= =========================================================

The signs run (about 18 CPU minutes in CI) is gone, and the locked run judges ten cycles where
it judged four. The smaller step takes back what that saved: the two transistor runs at 0.5 ps
cost 39 CPU minutes, where at 1 ps they would cost about 25. The bench stays above its target
of 24 CPU minutes a corner. The settling run has since been paced over its code changes
(loop-settle-start-stall.rst), and alone it then took 3.2 CPU minutes at tt from the same fit,
which would bring the bench to about 53. The injection fit is the next run to go, once the settling run's
ring is fitted to gc_dco and gc_div decks alone, and the settling run's own stalls
(loop-settle-start-stall.rst) hold it at 4 ps.

Figures of the bench with one transistor run
--------------------------------------------

Both runs are from the schematic, with the code of commit 74ccf58 at tt (build/runs/loop/tt1)
and of commit 3db640a at ss (build/runs/loop/ss1), which differ only in running two
simulations at a time where tt ran three. The settling run's pacing source
(loop-settle-start-stall.rst) came after both.

==================== ===================== =====================
Figure               tt                    ss
==================== ===================== =====================
locked               1                     1
signs_ok             1, 3 cycles judged    1, 4 cycles judged
period error         0.647 ps              1.230 ps
reference spur       -60.3 dBc             -55.6 dBc
power                0.456 mW              0.367 mW
output duty cycle    49.92 %               49.38 %
trim margin          40.7 %                45.8 %
worst e_k            0.445 ps              1.224 ps
apd_flip_ps          -0.172 ps             0.047 ps
settle cycles        279                   194
CPU minutes          60.5                  52.2
wall minutes         58.8                  50.6
==================== ===================== =====================

At ss the settling run stalled once and cost 2.4 CPU minutes, the injection fit 16.1 and the
locked run 23.5. The ff corner was not run with this bench.

Settling run fitted to block decks
----------------------------------

A form of the bench without the injection fit, with the settling ring fitted to gc_dco and
gc_div decks and gc_apd on transistors in the settling run, was run at tt and ss
(loop-block-settle.rst). It took 29.7 CPU minutes and 27.4 minutes wall at tt
(build/runs/loop3/tt5) and 28.5 and 26.2 at ss (build/runs/loop3/ss2), against 34.2 and 39.5
at tt and 32.5 and 38.1 at ss in the CI run of commit 707713c. Its locked runs failed signs_ok
at both corners, so the bench keeps the injection fit, and ff was not run in that form. Even
in that form the bench stays above its target of 24 CPU minutes a corner: the locked run
alone takes 13.5 to 15 CPU minutes, and the settling run with transistor detectors about 7.

A reference that falls first
----------------------------

gc_div can window an Nth edge only after inj_en has been high through the count before it, and
the logic sets inj_en on its first lck rise. With the reference rising first at about 3.7 ns,
the first lck rise came at 5.7 ns, and the first two reference edges went by without an
injection. Each transistor run spent those 8 ns before its first injection.

The transistor runs now start with the reference high, falling at 1 ns. The logic's first lck
rise then comes 0.5 ns after reset, and the second reference edge, on the free ring's first Nth
edge after 3 ns, is the first injected. The first edge is still not injected, and the next two
ring out as before (e_k of 3.0, -1.1 and 0.49 ps at tt), so three cycles are skipped where
four were. The injection fit takes 7 cycles and the locked run 13, and the free ring runs
7.2 ns instead of 9. A first try that skipped two judged the second injected edge (-1.1 ps) and
was stopped.

The bench with this start and the INVx2 code driver (code-driver.rst), at each corner
(build/runs/s17/loop_C_k, schematic), against the CI run of commit fa4fc1e:

=================== ================= ================= =================
Figure              tt                ss                ff
=================== ================= ================= =================
period error        0.625 (0.647) ps  1.180 (1.231) ps  0.547 (0.745) ps
reference spur      -59.0 (-60.7) dBc -55.0 (-55.6) dBc -57.2 (-54.0) dBc
worst e_k           0.34 (0.45) ps    0.97 (1.23) ps    0.81 (0.67) ps
trim margin         40.3 (40.3) %     45.4 (45.8) %     21.9 (22.1) %
signs_ok            1                 1                 1
CPU minutes         25.8 (30.8)       24.2 (29.3)       27.8 (34.3)
=================== ================= ================= =================

The CPU seconds of the transistor runs at tt fell from 117, 487 and 791 (free ring, injection
fit, locked run, build/runs/s17/loop_tt with BUFx2 and the old start) to 87, 391 and 690.
