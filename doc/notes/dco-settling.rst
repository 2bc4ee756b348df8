Slow settling of the switch nodes under r1
==========================================

The first cut hung band capacitors on mx, r1 and r2. Its frequency kept creeping for more than
6 ns after the ring started (2 % at band 0, fine 0), so a 3 ns run could not give the frequency
to 0.02 %.

The cause is the node between each capacitor and its switch while the switch is off. The ring
starts from the operating point with the window open (selb low, ref_inj low), where mx and r2
are low and r1 is high. Under r1 that node starts at 0 V while r1 is high, so it swings below
ground once the ring runs, and the off switch then charges it up like a diode, with a
time constant of many nanoseconds. Under mx and r2 it starts at 0 V with its ring node low and
only swings upward, so it is settled from the first cycle.

No switched load now hangs on r1. The band is split over mx and r2 and the fine DAC is on r2.
From the second period on, the period stays within 40 ppm of its final value. A bench that
starts the ring from a closed-loop operating point (every node near mid-supply) will see a
similar creep.

Settling in the sign-off run
----------------------------

The dco bench prints settle_ppm, the change of the mean period (8 periods) from 5 ns to 50 ns
after a start and after fine11 turns off, the worse of the two. Both come from one run at a
1 ps largest step in the band in use. The ring starts at fine 2048, as the band search leaves
it, and steps to 2047 once the start has been followed for 50.5 ns, so fine11 turns off with
the largest carry, and back to 2048 50.5 ns later, which gives the 2047 to 2048 kicks as well.
The run takes about half of the bench's CPU time at the hot end, so a sign-off run takes it at
100 C only, where the off plates swing furthest past the rails and their switches conduct in
reverse, which is where a plate that lost its pull-down would creep most. You can run it at 0 C
as well with ``-D dco_runs=--both-ends``. A coarser step is no saving here: at 2 ps the
8-period means scatter by up to 76 ppm (ss, 100 C) where they scatter by 1 ppm at 1 ps (see the
note on the bench's run time).

Neither end creeps. Over 5 to 50 ns the 8-period means scatter about their mean, with no trend
beyond 3 ppm, so settle_ppm is the difference of two samples of that scatter and is largest
where the scatter is. The cold end gave the larger figure at ss and ff and the hot end at tt,
each time with the larger scatter, and the largest figure (ff, 0 C) is under half of the 25 ppm
row.

=========== ====== ============ ============ ============== ============================
Run         Band   Start (ppm)  fine11 off   Scatter, sd    Run folder
                                (ppm)        (ppm)
=========== ====== ============ ============ ============== ============================
tt, 0 C     8      1.1          0.3          2.7, 2.7       build/runs/dco/new_tt0
tt, 100 C   8      1.9          3.5          2.4, 2.2       build/runs/dco/final_tt100
ss, 0 C     1      5.5          0.8          1.4, 0.6       build/runs/dco/both_ss0
ss, 100 C   1      0.8          0.1          0.3, 0.2       build/runs/dco/new_ss100
ff, 0 C     24     11.4         3.7          5.3, 4.7       build/runs/dco/both_ff0
ff, 100 C   22     1.6          3.8          1.0, 2.5       build/runs/dco/new_ff100
=========== ====== ============ ============ ============== ============================

The scatter is the standard deviation of the 8-period means from 5 to 50 ns after the start
and after fine11 turns off, all from the schematic. A creep like that of the floating plates
(percent over hundreds of nanoseconds) would stand far above it at either end.

The table above comes from the former pair of runs at the 4 GHz code. The run from mid code
gives, at the hot end (schematic, 1 ps):

=========== ====== ============ ============ ============== =================================
Run         Band   Start (ppm)  fine11 off   Scatter, sd    Run folder
                                (ppm)        (ppm)
=========== ====== ============ ============ ============== =================================
tt, 100 C   8      0.8          0.7          0.9, 0.5       build/runs/dco3/tt_final
ss, 100 C   1      0.4          0.2          0.3, 0.3       build/runs/dco3/ss2
ff, 100 C   22     1.6          0.8          0.8, 0.7       build/runs/dco3/ff1
=========== ====== ============ ============ ============== =================================

No end creeps here either, and each figure is again of the order of the scatter.
