Run time of the dco bench
=========================

The dco bench runs once for each corner and temperature end, six runs in all. It prints the
wall time of each group of runs as a progress line, the CPU time of its simulations at the end,
and its own run time as dco.bench_minutes. You can time one run as CI would with::

   /usr/bin/time -f "%U %S %e" signoff sim signoff/gullclock.toml dco --corner tt --at temp=0 --out build/runs/NAME

The architecture's target for the dco bench is 10 CPU minutes a corner, both temperature ends
together. The bench does not meet it (see Results and Open items).

Cost of a run
-------------

Every deck holds about 225 BSIM-CMG devices, the 17 kit drivers of the codes included, and
runs at a largest time step of 1 ps. At tt a time point takes 3.3 Newton iterations of about
2.5 ms each, nine tenths of it in the device models, so a simulated nanosecond costs 8 to
10 CPU seconds. The operating point of each deck needs gmin stepping and costs another 1.5 to
2.5 s. The cost of the bench is therefore close to the sum of the simulated time, and fewer or
shorter runs are the only lever.

How the bench runs its codes
----------------------------

A ring started from its operating point reads long for its first nanoseconds (2.7 % at band 0,
fine 0, settling with a time constant of about 0.6 ns). A code changed through the kit drivers
while the ring runs settles within one period to about 0.1 %. The bench uses both kinds of run.

Stepped runs hold one code after another in one transient, each code changed through the kit
drivers with the 20 ps ramp of the other benches. A stepped run stopped once with "Timestep
too small" at a code change, so a run that stops that way is repeated once with every change
0.5 ps later (see the note on time-step failures). Each code is held for 60 ps after its change
and then 2.1 of its predicted periods, stretched by 1.1, so at least one whole period falls
after the change at any phase while the prediction is within 15 %.
The bench takes the last whole period before the next change (the last two for mid codes),
and runs a code again, held longer, if too few edges came.

The stepped runs are:

* a short run at band 31, fine 4095, the slowest code, whose period sets the holds of the
  sweep (every plate is held by its switch there, so it starts settled);
* the band sweep, one run at fine 0 and one at fine 4095, side by side, each stepping the band
  in Gray order from band 31, so that every change moves one band bit and bits 3 and 4 turn off
  once each (the codes after them are held 0.6 and 0.9 ns longer);
* the mid codes of the bands near 4 GHz, in one run;
* the mid code of the band in use at the other temperature end, beside the 4 GHz code search.

The band search follows the sequencer's binary search. A band whose mid-code frequency,
predicted from the sweep, lies more than 3 % from 4 GHz is decided from the prediction, and the
bands nearer 4 GHz, the choice of the nearer band and its neighbours rest on mid-code runs.

The 4 GHz code search, the fine steps, the reference calibration and the window run each run
from the operating point. The fine steps compare 3 ns runs with the same start and the same
measuring window, because at a large carry the step is still settling within those 3 ns. The
reference calibration is one 0.4 ns run through gc_refbuf (it was a secant search of two to
five runs on a driver copy), and the window run lasts about 5 ns, because it opens after
3.7 ns on settled plates. It runs once more, moved, when the reference edge lands more than
0.25 ps from the ring's edge, which happened at tt, 0 C and at both ss ends.

Beside these, every run takes the two kick runs (11 ns each) as soon as the band is known,
and the run at 100 C takes the two settling runs (50.5 and 55.5 ns) as soon as the 4 GHz code
is known. The settling runs are about half of the CPU time of a run at 100 C.

Every run keeps the largest time step of 1 ps. A sweep at 1.5 ps would cost a quarter less and
its periods are only 0.01 to 0.03 % longer (band 18 to 30 at fine 4095) and 0.07 % longer (band 0,
fine 0) than at 1 ps, but at ff, 0 C a plain run of band 31, fine 4095 at 1.5 ps stopped with
"Timestep too small" at 0.79 ns. The fine steps need 1 ps in any case: the 2047 to 2048 step at
tt, 0 C reads 59.4 ppm at 1.5 ps, 103.9 ppm at 1 ps and 101.0 ppm at 0.5 ps.

Agreement with the former bench
-------------------------------

The former bench ran every sweep code and mid code from the operating point for a few periods,
so its frequencies read 0.3 % (band 0, fine 0) to about 1.2 % (inner bands) low at tt, 0 C. The
stepped runs read settled frequencies, except where a band bit turns off at a phase that leaves
its plate off its level, which costs up to 1 % in the first period after the change. The overlap
is a difference of such frequencies and moved by about 1 point of its 90 % between runs whose
changes fell at other phases.

The drift is the least sure of these figures. It is a difference of about 1 % between two mid
codes, and a mid code read after a change can carry up to about 0.3 % of turn-off transient,
while one read 2 ns after the start still carries about 0.1 % of the start. At tt, 0 C it read
1.03 % in the former bench, 0.88 % and 0.92 % in two runs of the present bench that took the
other end's mid code 2 ns after a start, and 0.65 % in the run that took both mid codes after a
change. The half-span margin moves by up to 0.7 point with it and stays above 4 points.

Because the mid codes now read settled, the band search can choose another band than before
where two bands lie near 4 GHz, and fine_lsb_ppm then covers other carries. At tt, 100 C it
chose band 8 (fine 1890, largest step 88.2 ppm) where the former bench chose band 7 (fine 2250,
162.1 ppm at the carry 2303 to 2304). At ss, 100 C it chose band 1 (fine 1813), whose 64 codes
hold the carry 1791 to 1792 with 113.5 ppm, where the CI run of the former bench gave 95.7 ppm
from a band and code that its log no longer shows. Neither change comes from the cells.

The figures below are from the schematic at tt, 0 C (dco bench, run folders
build/runs/s10/dco for the former bench and build/runs/dcob/v5_tt0 for the present one).

=============================== ============ ============ ==================================
Figure                          Former       Present      Cause of the difference
=============================== ============ ============ ==================================
fmin_ghz                        2.44315      2.44312      settled at both
fmax_ghz, fmax_all_off_ghz      6.17284      6.19612      former read the start
overlap_min_pct                 90.27        91.73        turn-off transients
band_in_use                     8            8
band_step_pct                   2.36         2.33         settled mid codes
drift_pct                       1.03         0.65         transients, see above
fine_halfspan_margin_pct        8.60         9.16         settled ends and mid code
fine_code_4ghz                  1992         1992
fine_lsb_ppm, fine_monotonic    103.9, 1     103.9, 1     same runs
residue_ps                      -1.336       -1.336       same runs
=============================== ============ ============ ==================================

Shortcuts that were not taken
-----------------------------

Shorter fine-step runs would keep the common start but measure a less settled step at the
large carries: at tt, 0 C the 2047 to 2048 step is 76.4, 87.0 and 103.9 ppm from the edges 2 to
4, 2 to 6 and 2 to 10 of the same 3 ns runs, while the small steps move by less than 6 ppm.
Stepping the fine codes through one run instead leaves them settling long after a large carry
(the period still moved by about 260 ppm a period 1 ns after a change from 2047 to 2048).

Starting the plates at their settled levels (``.ic`` on every plate from a settled run)
removed only a third of the start transient (band 8, fine 2047, tt, 0 C: first period 252.9 ps
against 254.5 ps, settled 250.3 ps), so the rest of the transient lies in the ring itself.

A largest step of 2 ps stops with "Timestep too small" at 112 ps, while the ring starts.

Changing each sweep code on one of fb's own edges (``stop when`` on fb, ``alter`` of the driver
inputs, ``resume``) and reading the period that begins half a period later cut the sweep from
about 2.3 periods and 60 ps a code to 1.5 periods, but the frequencies read up to 1.3 % off the
held sweep at tt, 100 C (band 25 at fine 4095, after band bit 2 turned off, build/runs/dco/
edge_tt100, stopped after its sweep), because the plates of a bit that turned off still settle
then. Skipping edges after every change that turns a bit off would take back the gain, so the
held sweep stays.

Results
-------

CPU minutes are the bench's own count (user and system time of its simulations, printed as
cpu_minutes) for one corner and temperature end, on the shared machine with two simulations
at a time. The run at tt, 0 C took the settling runs as well (``-D dco_runs=--both-ends``),
which a sign-off run does not, so its sign-off cost is about 8 CPU minutes less. The
same bench at tt, 100 C took 22.3 CPU minutes in build/runs/dco/new_tt100 and 18.8 in
build/runs/dco/final_tt100 (one window run more), so the count moves by about 15 % with the
load of the machine. The former
bench (before the kicks and settling ran in the sign-off run) took 12.7 CPU minutes at tt,
100 C in build/runs/dco/base_tt100, and 10.7 to 15.6 minutes a corner and temperature end in
the CI run of commit 1fffecf.

=========== ========== ========== ==================================== =======================
Run         CPU (min)  Wall (min) Largest groups (wall, s)             Run folder
=========== ========== ========== ==================================== =======================
tt, 0 C     24.5       13.8       fine 417, settling 337, sweep 167    build/runs/dco/new_tt0
tt, 100 C   18.8       11.0       fine 304, settling 244, sweep 159    build/runs/dco/final_tt100
ss, 0 C     12.9       7.8        sweep 169, fine 118                  build/runs/dco/new_ss0
ss, 100 C   20.6       11.8       fine 336, settling 289, sweep 187    build/runs/dco/new_ss100
ff, 0 C     10.5       6.0        fine 108, sweep 105                  build/runs/dco/new_ff0
ff, 100 C   19.6       10.9       fine 372, settling 315, sweep 117    build/runs/dco/new_ff100
=========== ========== ========== ==================================== =======================

The settling runs at 0 C, taken for the note on settling, raised a run at ss, 0 C to 20.4 CPU
minutes (build/runs/dco/both_ss0) and at ff, 0 C to 18.9 (build/runs/dco/both_ff0), so the
settling costs 7.5 to 8.4 CPU minutes at the cold end.

The fine steps take longer at 100 C only because they wait for the settling runs, which hold
both simulation slots.

A sign-off run of the bench therefore costs about 35 CPU minutes at tt, 33 at ss and 30 at ff
(both temperature ends), where the former bench cost about 25 to 29 without the kicks and the
settling.

The figures of these runs are in the notes on the residue window, the carry kicks and the
settling, and below.

=============================== ======== ======== ======== ======== ======== ========
Figure (schematic)              tt, 0 C  tt, 100  ss, 0 C  ss, 100  ff, 0 C  ff, 100
=============================== ======== ======== ======== ======== ======== ========
fmin (GHz)                      2.4417   2.4066   1.8225   1.8262   3.3116   3.2329
fmax, every switch off (GHz)    6.1896   6.0899   5.2121   5.1706   7.3172   7.1471
least band overlap (%)          91.77    90.34    89.88    89.95    92.53    92.88
band in use                     8        8        1        1        24       22
band step (%)                   2.33     2.34     4.45     4.35     1.38     1.64
drift, 0 to 100 C (%)           0.65     0.49     0.64     0.73     2.22     2.08
half-span margin (%)            9.16     9.10     8.92     8.67     4.16     4.52
4 GHz fine code                 1982     1879     1770     1803     1943     2048
largest fine step (ppm)         78.6     88.5     89.9     113.1    66.1     263.3
fine monotonic                  1        1        1        1        1        1
power (mW)                      0.327    0.453    0.200    0.274    0.548    0.727
window runts                    0        0        0        0        0        0
window edges ok                 1        1        1        1        1        1
=============================== ======== ======== ======== ======== ======== ========

Open items
----------

No corner meets 10 CPU minutes. The two settling runs (about 106 ns of simulation, some 11 CPU
minutes) are more than the whole target on their own, and the row that they serve defines its
figure from 5 to 50 ns after each event. The fine steps (14 to 16 runs of 3 ns, 4 to 6 CPU
minutes a run) and the sweep (two runs of about 25 ns, 4 to 6 CPU minutes) come next. Without
a cheaper deck (fewer devices than the 17 kit drivers and 225 devices in all) or a larger step
shown to agree with 1 ps, the bench needs about three times its target.
