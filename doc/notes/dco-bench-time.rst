Run time of the dco bench
=========================

The dco bench runs once for each corner and temperature end, six runs in all. It prints the
wall time of each group of runs as a progress line, the CPU time of its simulations at the end,
and its own run time as dco.bench_minutes. You can time one corner, both ends, as CI would with::

   /usr/bin/time -f "%U %S %e" signoff sim signoff/gullclock.toml dco --corner tt --out build/runs/NAME -j 1

The architecture's target for the dco bench is 10 CPU minutes a corner, both temperature ends
together. The bench does not meet it (see Results and Open items).

Cost of a run
-------------

Every deck holds about 225 BSIM-CMG devices, the 17 kit drivers of the codes included. At a
largest step of 1 ps a time point takes 3.3 Newton iterations of about 2.5 ms each, nine tenths
of it in the device models, so a simulated nanosecond costs 8 to 10 CPU seconds. At 2 ps a
nanosecond costs about half as much. Every deck reaches its operating point by gmin stepping.
The decks now keep ngspice's limit of 100 Newton iterations before it (``itl1``, which was
1000), which saves about 1 s of the 2 s that each operating point took and gives the same
transient to the last digit (band 8, fine 1879, tt, 100 C). The cost of the bench is therefore
close to the sum of its simulated time at each step, and fewer, shorter or coarser runs are the
only lever.

Why the fine steps took longer at 100 C
---------------------------------------

In the CI run of the former bench the fine steps took 98 s at tt, 0 C and 343 s at tt, 100 C.
Their CPU time was the same at both ends. At 100 C the bench started the two settling runs
(50.5 and 55.5 ns) just before the fine steps, and the settling runs held both simulation slots
from 22:03 to 22:07 (their logs closed at 22:07:01 and 22:07:13). The fine-step runs of 3 ns
waited for the slots and then finished one every 5 to 10 s, from 22:07:22 to 22:08:41, as at
0 C. The 343 s were mostly that wait.

Runs of the bench
-----------------

=============================================== ====== ============== ========================
Run                                             Step   Simulated (ns) Where
=============================================== ====== ============== ========================
slowest code, band 31, fine 4095                2 ps   1.6            both ends
band sweep at fine 0 and at fine 4095 (stepped) 2 ps   23 and 28      both ends, side by side
mid codes of the five bands nearest 4 GHz       1 ps   6.3            both ends
mid code of the band in use at the other end    1 ps   3              both ends
guess of the 4 GHz code, then its window        1 ps   3 a code       15 or 16 codes an end
kicks of 1023 to 1024 and back                  1 ps   11.1           both ends
kicks of 2047 to 2048 and back                  1 ps   11.1           0 C
settling, with the 2047 to 2048 kicks           1 ps   104.1          100 C
ref_inj edge through gc_refbuf                  1 ps   0.4            both ends
injection window, moved once if needed          1 ps   5.1 a run      both ends
=============================================== ====== ============== ========================

A stepped run holds one code after another in one transient, each code changed through the kit
drivers with a 20 ps ramp. Each code is held for 60 ps after its change and then 2.1 of its
predicted periods, stretched by 1.1, and the bench takes the last whole period before the next
change (the last two for mid codes). A code that held too few edges is run again, held longer.
The sweep steps the band in Gray order from band 31, so that every change moves one band bit,
and the codes after bit 3 or 4 turns off are held 0.6 and 0.9 ns longer. The band search follows
the sequencer's binary search, on mid-code runs near 4 GHz.

The point runs (the 4 GHz code and the fine steps), the kick runs and the settling run start
from the operating point. The fine steps compare 3 ns runs with the same start and the same
measuring window, because at a large carry the step is still settling within those 3 ns.

What changed
------------

4 GHz code and fine steps from the same runs
   The former bench found the 4 GHz code by a secant search of three or four point runs and
   then ran the 13 other codes of the fine-step window. The bench now runs the guess from the
   fine ends, then the whole window about the secant's next code. The window's codes lie one
   apart about its middle, so 4 GHz lies between two of them, and the code there is run if it
   is not one of them. The window of the code nearest 4 GHz is then completed, and of each
   small kind of step it takes one whose two codes were already run, else the nearest. Every
   kind of step within 64 codes and every carry of 128 or more is still taken. The bench runs
   15 or 16 codes an end where it ran 16 to 17.

Sweeps at 2 ps
   The slowest code and the two sweeps run at a largest step of 2 ps. A run that stops with
   "Timestep too small" is repeated at 1 ps with every change 0.5 ps later, and the failed
   run's log is kept as NAME_at_2p.log. At tt, 0 C both sweeps stop that way in every run (at
   12.54 and 17.45 ns), and at ff, 0 C every stepped run stops within 2.4 ns, all with the
   trouble on band0 (see the note on time-step failures), so those ends pay for a part of a
   2 ps run as well as the 1 ps run. The mid codes keep 1 ps: at ff a 2 ps run at one end and
   a repeat at 1 ps at the other moved the drift by 0.07 point and the half-span margin by up
   to 0.24 point (build/runs/dco3/ff1), because the 2 ps bias no longer cancels.

Settling in one run from mid code
   The settling and the 2047 to 2048 kicks come from one 1 ps run at the hot end. It starts at
   fine 2048, as the band search leaves the ring, steps to 2047 once the start has been followed
   for 50.5 ns (fine11 turns off with the largest carry) and back to 2048 50.5 ns later. It
   replaces the start run (50.5 ns) and the fine11 run (55.5 ns) at the 4 GHz code and the
   separate 2047 to 2048 kick run (11.1 ns). It runs alone, so the hot end now takes about
   6 minutes of wall time.

Agreement of the 2 ps step with 1 ps
------------------------------------

The decks of the CI run of the former bench at tt, 100 C were run again at 2 ps, each one
alone, with every other line the same (schematic, run folder build/runs/dco3/hand).

=============================== ============== ============== ================================
Figure                          1 ps           2 ps           Difference
=============================== ============== ============== ================================
sweep at fine 4095, 32 bands    2.4066 to      2.4058 to      -0.026 to -0.112 %, band 8
(GHz)                           4.3742         4.3712         +0.31 % (a turn-off transient)
sweep at fine 0, 32 bands       3.0506 to      3.0491 to      -0.04 to -0.16 %, band 10
(GHz)                           6.0899         6.0815         +0.15 %
mid codes, bands 6 to 10 (GHz)  3.7876 to      3.7856 to      -0.05 to -0.07 %
                                4.1672         4.1643
band step (%)                   2.342          2.349          +0.007 point
=============================== ============== ============== ================================

The sweep reads each code from one period, and a band bit that turns off at an unlucky phase
moves its code by up to 1 % (the former note gave the overlap moving by about a point between
runs), so 2 ps reads the sweep within its resolution. At ss, where every sweep of the bench
ran at 2 ps, fmin, fmax and the overlap moved by at most 0.11 % and 0.03 point from the CI run
at 1 ps (table under Results). The drift and the half-span margin are
differences of mid codes, which the bench now runs at 1 ps at both ends.

The other runs keep 1 ps, because their figures move at 2 ps.

* Settling: the 8-period means of a settled ring scatter with the step about their mean. From
  5 to 50 ns after the start their range was 6.8 ppm at 1 ps, 10.2 ppm at 2 ps and 29 ppm at
  1.5 ps at tt, 100 C, and 1.1 ppm at 1 ps, 75.8 ppm at 2 ps and about 4 ppm at 1.5 ps at ss,
  100 C, against the row's 25 ppm. At ss, 2 ps read settle_ppm as 15.6 ppm where 1 ps read
  0.75 ppm (build/runs/dco3/ss1). Crossings interpolated by a cubic left these ranges as they
  were, so the scatter is in the solution and not in the reading.
* Kicks: at 2 ps the 2047 to 2048 kicks read -3.32 and -0.65 ps against -3.34 and -1.69 ps,
  and the 1023 to 1024 kicks -1.28 and +0.78 ps against -1.54 and +0.06 ps.
* Window: at 2 ps the ring's own fb edge came 2.3 ps from where the 1 ps run put it and the
  residue read -0.67 ps against -0.33 ps. At 0.5 ps it read -0.23 ps with the edge 0.6 ps off,
  about -0.35 ps at the edge by the residue's slope of 0.19 ps a ps.
* Fine steps: at tt, 0 C the 2047 to 2048 step reads 59.4 ppm at 1.5 ps, 103.9 ppm at 1 ps and
  101.0 ppm at 0.5 ps (former note).

A largest step of 4 ps stopped with "Timestep too small" within 1 ns in both the settling and
the sweep deck (trouble on band0).

Shortcuts that were not taken
-----------------------------

The kicks were not taken from the settling run at the cold end, where no settling runs, and the
1023 to 1024 kicks keep their own run at both ends. Appending them to the settling run would
save 2 ns of 11 and put a large code change 3 ns before the first kick.

Shorter fine-step runs would keep the common start but measure a less settled step at the
large carries: at tt, 0 C the 2047 to 2048 step is 76.4, 87.0 and 103.9 ppm from the edges 2 to
4, 2 to 6 and 2 to 10 of the same 3 ns runs, while the small steps move by less than 6 ppm.
Stepping the fine codes through one run instead leaves them settling long after a large carry
(the period still moved by about 260 ppm a period 1 ns after a change from 2047 to 2048).

Changing each sweep code on one of fb's own edges (``stop when`` on fb, ``alter`` of the driver
inputs, ``resume``) cut the sweep to 1.5 periods a code, but the frequencies read up to 1.3 %
off the held sweep at tt, 100 C, because the plates of a bit that turned off still settle then.

Each end runs the mid code of the band in use at the other end's temperature (3 ns at 2 ps),
because a bench run reads nothing from another, and the drift needs both.

Results
-------

CPU minutes are the bench's own count (user and system time of its simulations, printed as
cpu_minutes) for one corner and temperature end, with two simulations at a time. The former
bench's figures are from the CI run of commit 7578a75 (/tmp/ci_run2, read only). All figures are
from the schematic.

============= ===================================== ========= =========== ======
Run folder    Bench                                 CPU, 0 C  CPU, 100 C  Corner
                                                    (wall)    (wall)
============= ===================================== ========= =========== ======
CI, tt        former bench                          8.1 (6.6) 14.0 (10.4) 22.1
CI, ss        former bench                          8.7 (7.5) 13.8 (11.0) 22.5
CI, ff        former bench                          7.2 (6.1) 11.8 (9.0)  19.0
dco3/tt1      sweeps, mid codes, settling at 2 ps   failed    8.9 (4.9)
dco3/tt2      as tt1, repeat read from the log      7.6 (4.3) 8.6 (4.8)   16.2
dco3/ss1      as tt2                                6.5 (3.9) 9.3 (5.1)   15.8
dco3/tt3      settling run at 1 ps from mid code    7.9 (4.5) 11.1 (6.6)  19.0
dco3/ss2      as tt3                                5.9 (3.5) 10.2 (6.0)  16.1
dco3/ff1      as tt3                                6.1 (3.5) 10.3 (6.5)  16.4
dco3/tt_final as tt3, mid codes at 1 ps (committed) 7.5 (4.3) 9.9 (5.8)   17.4
dco3/ss_final as tt_final                           6.3 (3.7) 10.1 (6.0)  16.4
dco3/ff_final as tt_final                           6.2 (3.5) 10.0 (6.5)  16.2
============= ===================================== ========= =========== ======

The run folders are under build/runs. tt1 stopped at 0 C when the fine-0 sweep stopped at 2 ps
with exit code 1, which the first repeat did not recognise. The same bench counts up to 10 %
apart between runs (tt3 and tt_final at 0 C differ only in the mid codes' step and in the
load of the machine). ``signoff sim`` itself took 1039, 962 and 969 s of user time for
tt_final, ss_final and ff_final, and 601 to 607 s of wall time with both ends in turn.

The figures of the committed bench against the former one, each pair from the same corner and
end (former, now):

======================== =============== =============== =============== =============== =============== ===============
Figure (old, new)        tt, 0 C         tt, 100 C       ss, 0 C         ss, 100 C       ff, 0 C         ff, 100 C
======================== =============== =============== =============== =============== =============== ===============
fmin (GHz)               2.4417, 2.4417  2.4066, 2.4058  1.8225, 1.8222  1.8262, 1.8258  3.3116, 3.3116  3.2329, 3.2329
fmax, all off (GHz)      6.1896, 6.1899  6.0899, 6.0804  5.2121, 5.2062  5.1706, 5.1663  7.3172, 7.3171  7.1471, 7.1298
least overlap (%)        91.77, 91.70    90.34, 90.34    89.88, 89.91    89.95, 89.95    92.53, 92.53    92.88, 92.77
band in use              8, 8            8, 8            1, 1            1, 1            24, 24          22, 22
band step (%)            2.329, 2.329    2.342, 2.341    4.450, 4.452    4.346, 4.347    1.381, 1.381    1.636, 1.638
drift (%)                0.648, 0.648    0.493, 0.493    0.639, 0.639    0.729, 0.728    2.223, 2.223    2.083, 2.083
half-span margin (%)     9.16, 9.15      9.10, 9.14      8.92, 8.96      8.67, 8.71      4.16, 4.16      4.52, 4.52
4 GHz fine code          1982, 1982      1879, 1879      1770, 1770      1803, 1803      1943, 1943      2048, 2048
largest fine step (ppm)  78.6, 78.6      88.5, 88.5      89.9, 89.9      113.1, 113.1    66.1, 66.1      263.3, 263.3
fine monotonic           1, 1            1, 1            1, 1            1, 1            1, 1            1, 1
carry kick (ps)          8.57, 8.57      3.34, 9.87      5.99, 5.99      2.54, 5.73      3.27, 3.27      5.59, 4.16
settle (ppm)                             3.46, 0.82                      0.75, 0.42                      3.76, 1.61
residue (ps)             -0.433, -0.433  -0.325, -0.325  -0.167, -0.167  -0.064, -0.064  -0.682, -0.682  -0.593, -0.593
window runts             0, 0            0, 0            0, 0            0, 0            0, 0            0, 0
window edges ok          1, 1            1, 1            1, 1            1, 1            1, 1            1, 1
CPU minutes              8.1, 7.5        14.0, 9.9       8.7, 6.3        13.8, 10.2      7.2, 6.2        11.8, 10.0
wall minutes             6.6, 4.3        10.4, 5.8       7.5, 3.7        11.0, 6.0       6.1, 3.5        9.0, 6.5
======================== =============== =============== =============== =============== =============== ===============

Every row that reads a dco figure gets it at the same corners and ends as before, and passes or
misses as before: dco_mux_residue misses at tt and ff, dco_fine_lsb at ss and ff, 100 C, and
dco_carry_kick everywhere. The sweep figures move by at most 0.24 % (fmax at ff, 100 C) and the
overlap by at most 0.11 point, from the 2 ps step and the phase of the changes. The drift is
unchanged and the half-span margin moves by at most 0.04 point, through the sweep's fine ends.
The fine steps, the 4 GHz code, the residue and the window checks are the same to every digit,
because they come from the same 1 ps decks. The settling and the hot end's carry kick now come
from the run from mid code and sample other codes and phases (see the notes on settling and on
the carry kicks).

Open items
----------

No corner meets 10 CPU minutes. The bench takes 16 to 17.5 CPU minutes a corner, where the
former one took 19 to 22.5, and 3.5 to 6.5 minutes of wall time an end, where it took 6 to 11.

What remains runs at 1 ps because its figures are not converged at a coarser step:

* the settling run, 104 ns at the hot end, about 5.5 CPU minutes, because the row defines its
  figure from 5 to 50 ns after each event and the 8-period means scatter by tens of ppm at
  1.5 and 2 ps;
* the fine steps, 15 or 16 runs of 3 ns at each end, about 2.3 CPU minutes an end;
* the kicks, one or two runs of 11.1 ns an end, about 0.6 CPU minutes each;
* the window and the reference edge, about 0.5 CPU minutes an end.

These come to about 13 CPU minutes a corner before the sweeps and the mid codes. More can come
only from a cheaper deck (the 17 kit drivers are 68 of about 240 devices), from a settling
figure taken over fewer nanoseconds (a change to the row dco_settle), or from a cure for the
time-step failures on band0, which would let the sweeps at tt and ff, 0 C keep 2 ps.
