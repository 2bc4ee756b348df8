Settling run time step
======================

The settling run simulates the reference path and the bang-bang detector on transistors for
about 300 reference cycles, and it was the largest single part of the loop bench's CPU time.
Its analog side switches only around the reference edge and the divided edge of each cycle, so
most of each 4 ns cycle is quiet, and a 6 ps largest step spent most of its points there.

The first 40 cycles of the CI run's settling segment at tt (commit 0e56d70) were rerun with
three largest steps (schematic, ngspice 45, one thread):

=========== ================ =============================================================
Largest     CPU time         Result
step
=========== ================ =============================================================
6 ps        120 s            reference
20 ps       24 s to 49 ns    stalled at 49 ns ("Timestep too small")
60 ps       52 s             same decisions in every cycle as 6 ps, ``ref_inj`` 0.1 ps
                             early, ``ref_dly`` within ±0.3 ps, ``fb`` edges within 0.002 ps
                             of the ring's log
=========== ================ =============================================================

The run now starts at a 40 ps largest step and steps down through 30, 20, 6, 5 and 4 ps at each stall,
continuing from the last whole cycle as before (loop-settle-start-stall.rst). The numerical
scatter on ``ref_dly`` acts on the detector as a small noise of about a trim code, which the
settled condition already accepts because it is written for dithering decisions. The locked
transistor run, which gives the period error and the spur, still runs at a 1 ps step.

At ff every settling run stalled at its first time point, about 20 ps after the start, at 40,
30, 20 and 6 ps alike (CI run of commit 49c9836), as the first loop's had at 6 ps and not at 5 ps
or below (loop-settle-start-stall.rst). Such a run stops within seconds, so the steps go on down
to 5 and 4 ps, and at ff the run settles at the first of them that passes the start.
