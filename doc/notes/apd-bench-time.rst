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

* Four short probes find the code. A 2.6 ns run at band 0, mid fine, gives the settled period
  and the ratio by which the ring's start-up lengthens the period of a 1 ns run (0.3 % at ff to
  2.6 % at ss). A 1 ns run at band 12, corrected by that ratio, gives the band nearest 4 GHz at
  mid fine on the line through the two. Two 1 ns runs in that band, at mid fine and 1024 codes
  toward 4 GHz, corrected by the same ratio, give the fine code on their chord. The ratio of
  band 0 is not exactly that of the band in use (0.9867 against 0.9915 at tt), so the ring
  runs at 3.9805, 4.0097 and 3.9763 GHz at tt, ss and ff, within 0.6 % of 4 GHz. The old
  search reached 4.0125 GHz at tt and 4.0315 GHz at ss.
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
  the longest. From the start-up snapshot and from the armed one, the same pair of runs gave
  the same flip to 0.00002 ps. The seeds share the nominal cell's armed snapshot, from which
  their mismatched devices take over well before the edges. At tt, armed snapshots of their
  own gave flips within the same 0.05 ps intervals for the six seeds tried.
* Each search aims its runs at the flip instead of bisecting (FlipSearch in benches/apd.py). A
  fixed time after the two compared edges, the latch's differential voltage (outf - outr) is
  close to linear in e_k over about ±0.5 ps around the flip. Each estimate reads it at the
  latest delay where it is still below 0.15 V, because a mismatched latch moves the zero of the
  early difference by up to 0.03 ps before regeneration takes over. The seeds start from the
  nominal flip with the nominal cell's gain. A search still ends only when a clean 0 and a clean
  1 lie within 0.05 ps of each other, and the flip is the centre of that interval, so the
  figures keep their resolution of ±0.025 ps. A dead band, or two aimed runs in a row on the
  wrong side, hand the search back to bisection. A search takes 3.2 to 3.4 runs on average
  where the bisection took 7.

decision_ps is the slowest set line seen in the search runs plus the slowest step from set line
to early. Aimed runs land closer to the flip than the bisection did, where the latch resolves
more slowly, so this figure rises by up to about 10 ps (ss).

Ring code
---------

The flips depend on the ring code. At tt they move by about -0.02 ps when the fine code rises
by 70 codes (0.5 % of the period). At ss a first version of the new search, whose band probes
were not corrected for the start-up, chose band 0 (fine 2457) where the old search chose band 1
(fine 1835), and every flip moved by about -0.23 ps (nominal -0.024 ps against +0.204 ps,
offset_ps 1.182 ps against 1.004 ps). Both codes hold fine within 25 to 75 % of its range, so
the loop could settle at either. The search now corrects the band probes as
well and picks the band nearest 4 GHz at mid fine, as the old search did. In the loop, the
detector's flip at the band in use is the loop bench's replay figure (loop.apd_flip_ps).

Results
-------

CPU time is the user and system time of ``signoff sim signoff/gullclock.toml apd --corner C``
with one ngspice process (WORKERS = 1) on the shared machine, which other benches kept loaded.
The new runs are build/runs/apdb/v2/tt, ss and ff. The old bench's time at tt is from run
build/runs/s10/apd, with four processes. At ss the old bench was run with one process and the
same corner settings and netlists outside signoff (build/runs/apdb/old_ss). At ff it was not
run on this machine, and in the CI run its search had reached seed 13 of 20 when its 20 minutes
ran out.

======  ===================  ==================  ===================  ====================
Corner  Before (CPU min)     After (CPU min)     Runs after           4 GHz code after
======  ===================  ==================  ===================  ====================
tt      24.0                 5.0                 68 search, 11 other  band 8, fine 2068
ss      20.7                 4.9                 71 search, 11 other  band 1, fine 1880
ff      not measured         5.0                 67 search, 11 other  band 23, fine 2315
======  ===================  ==================  ===================  ====================

The figures are from the schematic, apd bench.

=====================  ===========  ==========  ===========  ==========  ==========
Figure                 tt before    tt after    ss before    ss after    ff after
=====================  ===========  ==========  ===========  ==========  ==========
offset_ps              0.932        0.975       1.004        0.991       0.975
offset_nominal_ps      -0.141       -0.167      +0.204       +0.200      -0.406
offset_mismatch_ps     0.791        0.808       1.123        1.150       0.568
dead_band_ps           0            0           0            0           0
nonmonotonic_rounds    0            0           0            0           0
kickback_ps            0.0028       0.0011      0.0031       0.0014      0.0037
decision_ps            56.3         62.8        84.2         94.8        42.8
=====================  ===========  ==========  ===========  ==========  ==========

At ss every seed's flip lies within 0.038 ps of the old bench's (0.009 ps lower on average),
which is the ±0.025 ps resolution of each of the two searches with a fine code 45 codes
higher. At tt the flips lie within 0.043 ps of the old bench's and 0.023 ps lower on average,
because the ring runs 0.8 % slower (fine 2068 against 1962). The first version of the new
search, at fine 2000 (3.9996 GHz), gave offset_ps 0.958 ps and offset_nominal_ps -0.148 ps with
every flip within 0.026 ps of the old bench's. At ff the code search now extrapolates past
band 12, the last band that it probes, to band 23 with fine near mid code. The old search could
not go past its last probe, band 18, and stopped there with fine at 3492 (run
build/runs/apd/ff, before the fine DAC was rebuilt).
