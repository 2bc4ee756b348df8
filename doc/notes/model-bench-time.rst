Model bench run time
====================

The model bench must measure its blocks at each corner in about 6 CPU minutes, so that the
whole sign-off run keeps within its CPU budget on the 2-core CI machine. The first version took
25.2 CPU minutes at tt (1513 s user and system time of ``signoff sim``, run s10/model), and the
CI run at ss did not finish within 30 minutes.

Where the time went
-------------------

Every deck of that run was run again on its own, two at a time, and timed (CPU seconds at tt,
schematic, folder build/runs/modelb/rerun).

============================ ===== ============== ========
Group                        Runs  Simulated (ns) CPU (s)
============================ ===== ============== ========
dco_band, 5 bands            30    64             630
noise, ring runs with kicks  2     45             374
noise, other runs            6     52             125
bang-bang detector search    3     38             140
mux residue                  4     11             108
divider delay                1     6.5            96
aperture detector search     3     39             51
delay line table             1     11             36
============================ ===== ============== ========

A ring deck costs 7.3 to 8.5 CPU seconds for each simulated nanosecond, because the 1 ps step
(doc/notes/dco-timestep.rst) holds every run to 1000 time points a nanosecond and each point
takes 3.1 Newton iterations over about 225 BSIM-CMG devices (gc_dco, its loads and 17 kit code
drivers). Device evaluation is 91 % of it (14.3 of 15.6 s in one run with ``rusage all``). An
operating point with gmin stepping adds about 6 s to every run. Each ring run also spent 2 to
3 ns settling, because a start from the operating point leaves every switched plate with the
wrong charge and the period 2 % long.

Changes
-------

================================ ====================================== ====================
Change                           Reason                                 Effect on the figure
================================ ====================================== ====================
Ring runs start from ``uic``     The plates start at their settled      dco_band now reads
with mx and r2 at mid-supply     charge, the period settles in a few    the settled period
                                 cycles, and no operating point is      (below)
                                 solved
dco_band reads the period that   Three periods extrapolate to within    0.4 to 2.3 % lower
three periods after the first    0.05 % of a 4 to 6 ns run's period,    than the first
settle to                        where the old average was 0.4 to       version, which read
                                 2.3 % long                             the start-up
dco_band measures bands 0, 31    The model interpolates linearly        none at the loop's
and the band nearest 250 ps      between the bands listed               band (below)
Each band run ends at the fb     A fixed length sized for the slowest   none (227.5394
edge that closes its fourth      code ran the fast codes up to 1.3 ns   against 227.5395
period                           too long                               ps at tt)
Ring kicks in one run read       One run in place of a pair of +q and   ring_thermal_ps
against unkicked slots           -q runs                                -1.5 % at band 7
na gets 4 kicks in place of 8    na carries under 2 % of the variance   not run alone
Detector searches start at       Two passes reach a step of 0.74 ps     bbpd_offset_ps
±15 ps (bang-bang) and ±6 ps     (bang-bang) and 0.30 ps (aperture),    -3.40 against
(aperture) and widen on a miss   and a miss adds one pass               -3.52 ps at tt
Mux residue at two placements    The residue is linear in the           0.051 ps from both
in place of three                placement over ±1.5 ps                 on the first
                                                                        version's runs
Divider run pauses once fb_div   The run ended 3.7 ns after the edge    40.5531 ps from a
is low after 1 ns and stops at   that it measures                       full run and from
its next rise                                                           a stopped one
================================ ====================================== ====================

Checks of the period read (ps, schematic). The settled period is the mean of the last periods
of a 4 to 6 ns run of the dco_band deck. This version's figure is the bench's extrapolation from
the first five edges of a run started as the bench starts it, and the first version's is its
average from the second edge of a run from the operating point (folders
build/runs/modelb/settle, rerun and ss_check):

==================================== ========= ============= ============= ==================
Code                                 Settled   This version  First version Error, this / first
==================================== ========= ============= ============= ==================
tt, band 0, fine 0, 100 °C           164.33    164.29        168.08        -0.03 / +2.3 %
tt, band 0, fine 4095, 0 °C          227.51    227.54        228.52        +0.01 / +0.44 %
tt, band 16, fine 2048, 0 °C         294.32    294.31        295.70        -0.00 / +0.47 %
ss, band 0, fine 0, 0 °C             191.73    191.64        194.88        -0.05 / +1.6 %
==================================== ========= ============= ============= ==================

At ss a third pass of the bang-bang search (offsets 0.2 ps apart about the two-pass flip of
-4.92 ps) stopped on a decision that was still at 0.432 V 400 ps after the clock edge, so no
three-pass figure exists there. The bench reads each decision 400 ps after ref_dly, while the
logic samples bb_early 2 ns after the edge.

The noise estimate at tt, band 7 and fine 2048 (the first version's code), with the first
version's netlist (noise bench alone, estimate from impulse sensitivity and ``.noise``):

================ ============== ======================= ===============================
Figure           First version  Settled start, +q/-q    Settled start, one run (37
                 (s10/model)    pair (modelb/noise_a)   kicks, modelb/noise_b)
================ ============== ======================= ===============================
ring_thermal_ps  0.2720         0.2735                  0.2679
ring_flicker_ps  0.00262        0.00291                 0.00264
ref_jitter_ps    0.0587         0.0587                  0.0587
CPU (s)          about 500      474                     365
================ ============== ======================= ===============================

Result
------

CPU time is the user and system time of the whole ``signoff sim signoff/gullclock.toml model
--corner C`` process tree on this machine, with two ngspice runs at once and every figure from
the schematic. The model run (its Verilator build included) takes about 80 s of it at every
corner. These runs used gc_div with fb_div held for half a reference cycle, so the model run
passed at every corner.

====== ======================= ============================== =======
Corner First version (CPU min) This version (CPU min)         Run
====== ======================= ============================== =======
tt     25.2 (s10/model)        11.6                           modelb/tt4
ss     not finished in 30 min  14.0                           modelb/ss2
       of CI
ff     not measured            14.1                           modelb/ff2
====== ======================= ============================== =======

======================= ========== ========== ========== ============================
Figure                  tt         ss         ff         tt, first version (band 7)
======================= ========== ========== ========== ============================
ring code               band 8     band 1     band 24    band 7
div_delay_ps            40.57      59.23      29.86      41.72
bbpd_offset_ps          -3.40      -4.92      -2.65      -3.52
apd_offset_ps           0.00       0.00       0.00       0.00
mux_residue_ps          0.10       1.04       -0.45      0.05
ref_path_ps             -0.54      1.47       3.16       -0.54
ring_thermal_ps         0.277      0.316      0.266      0.272
ring_flicker_ps         0.0028     0.0029     0.0028     0.0026
ref_jitter_ps           0.059      0.081      0.050      0.059
rj_ps                   0.53       0.61       0.51
loop_bw_mhz             0.79       0.97       0.67
ramp_slips              0          0          0
ramp_lock_lost          0          0          0
n_unlocked              0          0          0
cold_start_us           6.41       15.73      6.52
======================= ========== ========== ========== ============================

The machine was shared with other runs, and the same bench's CPU time moved by up to 10 %
from run to run (15.6 and 14.0 minutes at ss, 14.4 and 14.1 at ff, with and without the band
runs' early end). The jitters are estimates from impulse sensitivity and ``.noise``, not from
noisy transients.

At ss an earlier run (modelb/ss1, 15.6 CPU minutes) placed the kicks from the short run's last
period carried on by one change, and they landed within 0.022 of a period of their plan. With
the extrapolation of the band runs they land within 0.012, and ring_thermal_ps moved from 0.322
to 0.316 ps.

Carry across an injection
-------------------------

The two window runs of the mux residue now go on to the fifth fb rise after the injection, so
that they also give the ring's carry (doc/notes/model-injection-carry.rst). That adds about
0.9 ns to each. Timed alone at tt, a window run took 14.3 CPU seconds against 11.4 at its former
length (build/runs/carry/timing), so the bench costs about 6 CPU seconds more. Reading the next
count's Nth edge instead would have cost 32.5 CPU seconds a run.

The whole bench at tt took 6.7 CPU and 3.9 wall minutes in build/runs/carry/model_tt (window
runs to the 16th rise) and 10.1 CPU and 6.7 wall minutes in build/runs/carry/model_tt2 (to the
fifth). At ss it took 8.1 CPU and 4.6 wall minutes (build/runs/carry/model_ss). Other runs kept
the 8-core machine at a load near 10 during model_tt2, and none of these totals compares with
the CI machine's 12 to 14 minutes.

What is left
------------

The bench is still about twice its 6 CPU minutes. Its floor is the ring itself: at tt the
18 band runs simulate 21 ns, the kicked ring run 22 ns and the divider run 4 ns, at 8.5 to
15 CPU seconds a nanosecond, and the detector searches, the delay line table, the reference
path's noise and the ``.noise`` bias points add about 250 s of smaller decks. A ring deck runs
at a 1 ps step because gc_dco stops with "Timestep too small" at 1.5 to 2.5 ps
(doc/notes/dco-timestep.rst); finding that cause in the block would halve every ring run. Fewer
kicks or fewer bands would cut further, but the ring's sensitivity needs its 7 samples a node
(with 4 or 5 a node the estimate of one node moves by 10 to 30 %), and the model needs the band
where the loop runs.

The model interpolates linearly between the three bands measured. At tt the band curve at fine
2048 lies 2.7 % off the straight line from band 0 to band 31 at band 9, and the first version's
bands put the bow between bands 8 and 31 near 1 %. Away from the loop's band the model's
periods can therefore be about 1 % off at tt, and more at ss, where the loop's band is band 1
and the line runs from there to band 31. The loop's own band is measured, so the N = 16 runs
(cold start, ramp, jitter, bandwidth) are not affected. Six more runs at a band between the
loop's band and band 31 would roughly halve the error for about 80 CPU seconds at tt.

Window run and the second ramp
------------------------------

The divider run now keeps injection on and goes on to the fb fall after the first window that
opens after 1 ns, so that it also gives the window's delays (model-assertions.rst), and the
model runs a second temperature ramp, from 100 down to 0 °C. Both runs below were made with
one ngspice run at a time (``GC_WORKERS=1``), so CPU and wall time are about equal, on a
machine that other runs kept busy.

================================== ====================== ======================
Run at tt                          Before (model_tt0)     After (model_tt1)
================================== ====================== ======================
divider run                        49 s                   62 s (49 s alone)
characterisation                   476 s                  524 s
model run                          not run                71 s (each ramp 16 s)
whole bench                        about 9.1 CPU minutes  9.83 CPU minutes
================================== ====================== ======================

The run before stopped at its model run, because the parameter reader already required the
window's keys, so its whole figure is its characterisation plus the 71 s of the model run
after. The CI run of commit 515361c gave 9 to 10 CPU minutes a corner.

Bands of every ratio
--------------------

The bench then measures fb's period at fine 2048, at 0 and 100 °C, at each band either side of
T_ref/N for N from 14 to 19 (at 0 °C, the corner's temperature and 100 °C), in two rounds from
the periods measured so far. Each such band costs two short runs, about 12 CPU seconds, where a
whole row of three fine codes costs about 48. At every corner each ratio's cold start then
locked in a measured band (runs build/runs/model/model_tt3, model_ss3 and model_ff3).

====== ================================ ============== ================= =================
Corner Bands measured at fine 2048      Ratios' bands  CPU minutes,      CPU minutes,
                                        measured       before            after
====== ================================ ============== ================= =================
tt     1 to 8, 10 to 12, 14 to 16       6 of 6         9.83 (model_tt1)  11.72 (model_tt3)
ss     2 to 7                           6 of 6         8.82 (model_ss1)  9.06 (model_ss3)
ff     11 to 23, 26 to 29               6 of 6         7.54 (model_ff1)  10.79 (model_ff3)
====== ================================ ============== ================= =================

At ff the ratios spread over bands 12 to 31, so the rounds measured 17 bands there.

A version that took only the band nearest each ratio (model_tt2, 11 bands, 10.97 CPU minutes)
left N = 15 locking in band 10, between measured bands, because the band search's count of
fb_div edges resolves 1/64 and can settle one band either way.

The fine curve of a band measured at fine 2048 alone is its neighbours' shape scaled to the
measured period. Whole rows at those bands would cost about 4 CPU minutes more. The divider's
delay, the reference path and both detector offsets are still measured at the corner's
temperature only. At the second temperature they would add about 3 CPU minutes (divider 49 s,
delay line table 30 s, bang-bang search 69 s, aperture search 28 s), so the bench now stands at
more than twice its 5-minute target.

Kicks and temperature ends
--------------------------

The bench now also measures the 2047 to 2048 and 1023 to 1024 kicks (two 6.1 ns ring runs) and,
at each temperature end other than the corner's own, the window run, the delay line at trim 0
and one search run of each detector about the corner's flip (doc/notes/model-kicks.rst). Its
model run adds two 6000-cycle warm starts at the carries. Before these the bench took 6.43 CPU
minutes at tt (build/runs/agree4/model_tt0), and the CI run of commit fa4fc1e gave 6.5, 5.8 and
6.6 at tt, ss and ff.

====================== ============ ============ ============ ==================================
Part (CPU s)           tt           ss           ff           Runs
====================== ============ ============ ============ ==================================
kick runs              34.1         33.6         34.8         2
window run, other ends 46.6         23.9         24.7         1 a end
delay line, trim 0     6.2          3.3          3.1          1 a end
bang-bang search       29.1         16.6         13.1         1 a end
aperture search        11.6         5.9          6.0          1 a end
whole bench (CPU min)  8.47         7.22         8.11
run folder             model_tt1    model_ss2    model_ff1    build/runs/agree4/
====================== ============ ============ ============ ==================================

A repeat at tt (model_tt2, the bench as committed) took 8.55 CPU minutes. The bench now misses
its 6.5 CPU-minute budget by 0.7 to 2.1 minutes, tt worst because both of
its ends are extra. The end runs already take one search pass and the shortest delay-line run,
so the rest would have to come from the window run (about 23 CPU s an end) or from the bands'
fine-2048 runs (about 85 CPU s), neither of which has been cut.
