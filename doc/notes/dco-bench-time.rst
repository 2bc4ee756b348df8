Run time of the dco bench
=========================

The dco bench runs once for each corner and temperature end, six runs in all. It prints the
wall time of each group of runs as a progress line, the CPU time of its simulations at the end,
and its own run time as dco.bench_minutes. You can time one run as CI would with::

   /usr/bin/time -f "%U %S %e" signoff sim signoff/gullclock.toml dco --corner tt --at temp=0 --out build/runs/NAME

The sign-off run has 200 CPU minutes for every bench at every corner, which leaves the dco
bench about 6 CPU minutes a run. It does not fit that yet (see Open items).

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

The 4 GHz code search, the fine steps, the reference calibration and the window run are as
before, each from its own run started at the operating point. The fine steps compare 3 ns runs
with the same start and the same measuring window, because at a large carry the step is still
settling within those 3 ns.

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

Results
-------

CPU minutes are the user and system time of the whole ``signoff sim`` for one corner and
temperature end, on the shared machine with two simulations at a time. The former bench's are
from its run at tt (build/runs/s10/dco, the bench's own count of its simulations). The present
runs of ff, 0 C and ss, 100 C took the other temperature end's mid code straight after the
start, the later ones after a change from the next band.

=========== ============ ============ ===================== =========================
Run         Former CPU   Present CPU  Largest groups (s)    Run folder
=========== ============ ============ ===================== =========================
tt, 0 C     25.1         14.8         sweep 246, fine 125   build/runs/dcob/v5_tt0
tt, 100 C   25.9         16.9         sweep 272, fine 160   build/runs/dcob/v5_tt100
ss, 0 C     not run      15.0         failed in fine steps  build/runs/dcob/v5_ss0
ss, 100 C   not run      18.5         sweep 321, fine 184   build/runs/dcob/v5_ss100
ff, 0 C     not run      14.8         sweep 218, fine 173   build/runs/dcob/v5_ff0
ff, 100 C   not run      13.6         sweep 203, fine 155   build/runs/dcob/v5_ff100
=========== ============ ============ ===================== =========================

The group times are wall times with the two sweep runs, and the fine-step runs, two at a time.

=============================== ======== ======== ======== ======== ======== ========
Figure (present bench)          tt, 0 C  tt, 100  ss, 0 C  ss, 100  ff, 0 C  ff, 100
=============================== ======== ======== ======== ======== ======== ========
fmin (GHz)                      2.4431   2.4081   1.8234   1.8272   3.3137   3.2350
fmax, every switch off (GHz)    6.1961   6.0962   5.2170   5.1752   7.3247   7.1571
least band overlap (%)          91.73    90.29    89.86    89.94    92.56    92.85
band in use                     8        8        1        1        24       22
drift, 0 to 100 C (%)           0.65     0.49     failed   1.31     2.24     2.08
half-span margin (%)            9.16     9.12     failed   7.98     4.13     4.53
4 GHz fine code                 1992     1890     failed   1813     1955     2061
largest fine step (ppm)         103.9    88.2     failed   113.5    87.4     264.4
fine monotonic                  1        1        failed   1        1        1
mux residue (ps)                -1.336   -1.707   failed   -2.467   -0.333   -0.365
window runts                    0        0        failed   0        0        0
window edges ok                 1        1        failed   1        1        1
=============================== ======== ======== ======== ======== ======== ========

Open items
----------

The run at ss, 0 C failed in its fine steps: the 3 ns run of band 1, fine 1782 stopped with
"Timestep too small" at its initial time point (see the note on time-step failures). Its sweep
gave fmin 1.8234 GHz, fmax 5.2170 GHz and a least overlap of 89.86 %, with band 1 in use.

No run reaches 6 CPU minutes (the least is 13.6, at ff, 100 C). The 4 GHz code search and
the fine steps take about 6 CPU minutes a run on their own (about 14 runs of 3 ns at 1 ps), and the two sweep runs 4 to 6, because each
of the 64 codes is held for about 2.3 predicted periods so that a whole period follows its
change at any phase. These changes would bring the bench nearer its budget or make it surer:

* Changing each sweep code on the ring's own edge, with ``stop when`` on fb, ``alter`` of the
  driver inputs and ``resume`` in the control section, as the div bench does, so that each code
  needs a little over one period instead of 2.3.
* The mid codes read after a change that only turns switches on (fine 0 to 2048 in the same
  band), at both temperature ends, so that drift_pct carries neither transient.
* A measure of the fine steps that is as settled as today's in less simulated time, or a fine
  DAC whose large carries settle within a period. Shorter runs from the common start would
  report a smaller step at the large carries than today's.
