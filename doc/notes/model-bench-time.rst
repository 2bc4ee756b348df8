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
three periods after the first    0.03 % of a 4 to 6 ns run's period,    than the first
settle to                        where the old average was 0.4 to       version, which read
                                 2.3 % long                             the start-up
dco_band measures bands 0, 31    The model interpolates linearly        none where the loop
and the band nearest 250 ps      between the bands listed               runs
Ring kicks in one run read       One run in place of a pair of +q and   ring_thermal_ps
against unkicked slots           -q runs                                -1.5 % at band 7
na gets 4 kicks in place of 8    na carries under 2 % of the variance   within the above
Detector searches start at       Two passes reach about the same step   bbpd_offset_ps
±15 ps (bang-bang) and ±6 ps     as three passes from ±40 and ±20 ps,   0.12 ps from the
(aperture) and widen on a miss   and a miss adds one pass               first version
Mux residue at two placements    The residue is linear in the           within 0.05 ps
in place of three                placement over ±1.5 ps
Divider run stops at fb_div's    The run ended 3.7 ns after the edge    none
first rise after 1 ns            that it measures
================================ ====================================== ====================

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
