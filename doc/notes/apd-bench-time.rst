Run time of the apd bench
=========================

Cause
-----

The apd bench took 24 CPU minutes at tt (1433 s of user time for ``signoff sim`` in run
build/runs/s10/apd, 15 minutes of wall time beside other benches), and in CI its ff search
reached seed 13 of 20 within its 20 minutes. Sign-off must stay within 200 CPU minutes for every
bench at every corner, which leaves the apd bench 6 CPU minutes a corner.

Every run of the bench is held at the 1 ps maximum step, and a restart adds about 60 short
time points before the step grows, so the cost follows the simulated time and the number of
runs. The old bench spent it as follows.

* Seven free runs of 3 ns found the 4 GHz code, and a 6 ns start run set the ring's state, all at
  reltol 1e-5 (about a third of the time).
* Each of the 21 offset searches (nominal and 20 seeds) was a bisection over ±3 ps to 0.05 ps,
  seven runs of 1.5 ring periods each, at reltol 1e-5 with trtol 1 (about two thirds).

Fix
---

The bench keeps its seeds, its corners, every figure and the meaning of each. Only the way it
reaches them has changed.

* Four short probes find the code. Two 1 ns runs at mid fine give the band on the line through
  bands 0 and 12. A 2.6 ns run at mid fine in that band gives the settled period and the ratio
  by which the ring's start-up lengthens the period of a 1 ns run (0.3 % at ff to 2.6 % at ss). One 1 ns run
  1024 codes toward 4 GHz, corrected by that ratio, gives the fine code on the chord. At tt the
  ring then runs at 3.9996 GHz, where the old search reached 4.0125 GHz.
* The start run lasts 2.6 ns and the restart point lies after 2 ns. At tt a 3 ns start moved the
  nominal flip by 0.0005 ps from a 6 ns start (band 8, fine 1962).
* Free runs keep ngspice's default tolerances. Runs through a decision use reltol 1e-4 with
  trtol 1, which takes a third less time than reltol 1e-5. The flip read from one pair of runs
  was -0.1474, -0.1470 and -0.1466 ps at reltol 1e-4, 1e-3 and 1e-5 (tt).
* A run from the start-up snapshot raises apw and opens the window and stops just before the
  earliest reference edge that a search can ask for (83 ps before the Nth fb rise at tt). Every
  search run restarts from that armed snapshot and ends, as before, half a ring period after
  the Nth fb rise, so it lasts 0.76 to 1.03 instead of 1.5 ring periods. At ss the reference
  path is slow enough that the snapshot must come before selb's opening edge, so its runs are
  the longest. From the start-up snapshot and
  from the armed one, the same pair of runs gave the same flip to 0.00002 ps. The seeds share
  the nominal cell's armed snapshot. Their mismatched devices take over from it 83 ps before
  the edges, and armed snapshots of their own gave flips within the same 0.05 ps intervals.
* Each search aims its runs at the flip instead of bisecting (FlipSearch in benches/apd.py). A
  fixed time after the two compared edges, the latch's differential voltage (outf - outr) is
  close to linear in e_k over about ±0.5 ps around the flip. Each estimate reads it at the
  latest delay where it is still below 0.15 V, because a mismatched latch moves the zero of the
  early difference by up to 0.03 ps before regeneration takes over. The seeds start from the
  nominal flip with the nominal cell's gain. A search still ends only when a clean 0 and a clean
  1 lie within 0.05 ps of each other, and the flip is the centre of that interval, so the
  figures keep their resolution of ±0.025 ps. A dead band, or two aimed runs in a row on the
  wrong side, hand the search back to bisection. A search takes 3.2 to 3.3 runs on average
  where the bisection took 7.

decision_ps is the slowest set line seen in the search runs plus the slowest step from set line to
early. Aimed runs land closer to the flip than the bisection did, where the latch resolves more
slowly, so this figure rises by a few picoseconds.

Results
-------

CPU time is the user and system time of ``signoff sim signoff/gullclock.toml apd --corner C``
with one ngspice process (WORKERS = 1) on the shared machine, which other benches kept loaded.
The new runs are build/runs/apdb/tt, ss and ff. The old bench's time at tt is from run
build/runs/s10/apd, with four processes. At ff it was not measured on this machine, and in the
CI run its search had reached seed 13 of 20 when its 20 minutes ran out.

======  ===================  ==================  ===================  ====================
Corner  Before (CPU min)     After (CPU min)     Runs after           4 GHz code after
======  ===================  ==================  ===================  ====================
tt      24.0                 4.5                 68 search, 11 other  band 8, fine 2000
ss      SS_BEFORE            5.7                 70 search, 11 other  band 0, fine 2457
ff      not measured         5.5                 67 search, 11 other  band 22, fine 2462
======  ===================  ==================  ===================  ====================

The figures are from the schematic, apd bench.

============================  ==================  ======================================
Figure                        Before (tt, s10)    After (tt)
============================  ==================  ======================================
offset_ps                     0.932               0.958
offset_nominal_ps             -0.141              -0.148
offset_mismatch_ps            0.791               0.810
dead_band_ps                  0                   0
nonmonotonic_rounds           0                   0
kickback_ps                   0.0028              0.0012
decision_ps                   56.3                60.5
============================  ==================  ======================================

Every seed's flip lies within 0.026 ps of the old bench's flip at tt, which is the ±0.025 ps
resolution of the two searches together with the slightly different fine code. The worst seed
(seed 6) was bracketed by [-0.956, -0.909] ps before and [-0.980, -0.935] ps after. The figures
at ss and ff are in doc/notes/apd-strongarm.rst. At ff the code search now extrapolates past
band 12, the last band that it probes, to band 22 with fine near mid code. The old search could
not go past its last probe, band 18, and stopped there with fine at 3492 (run
build/runs/apd/ff, before the fine DAC was rebuilt).
