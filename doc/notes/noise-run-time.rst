Noise budget run time
=====================

The first version of the noise budget kicked all five ring nodes at 16 evenly spread phases
each, in two runs of 40 kicks three periods apart, each measured against a third run without
kicks, with a 0.5 ps time step and ``reltol=1e-5``. At tt it took 8 minutes 52 seconds on its
own, longer than the whole model bench may take.

Causes: the run without kicks had to finish before the kicked runs could be placed, the time
step and tolerance doubled the cost of every nanosecond, and na and fb spent most of their
kicks where they forget a kick at once.

Fix: a short run gives the period, the bias points and the transitions of na and fb, and the
kicks are placed from it (doc/notes/noise-kick-placement.rst). One run of 37
kicks with +q and one with -q at the same times then run side by side, and the shift is half
their difference. na and fb get 4 kicks in each of their two transitions, and mx, r1 and r2
7 kicks over the whole cycle. The runs use the 1 ps step and default tolerances, which leave
the free ring's period steady to 0.003 ps.

The pair of kicked runs then took 374 CPU seconds of the model bench's 1513 at tt. The kicks
now go into one run with an unkicked slot in every seven and one at each end, and each kick is
read against the unkicked slots around it (doc/notes/model-bench-time.rst). That run and the
settled start take the ring's kicked simulation from 45 ns to about 22 ns.
