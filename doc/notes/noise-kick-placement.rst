Ring kicks off their planned phases
===================================

The kicks of the ring's noise budget are placed in advance from the period of a short run
without kicks. In a development run of the model bench at tt (band 7, fine 2048), the short
run measured 246.25 ps from 0.8 to 2.2 ns after the release, while the ring settled to
244.9 ps after about 3 ns. Over 74 periods the kicks walked 0.36 of a period from their
planned phases, so most of the kicks meant for the transitions of na and fb missed them.

Cause: the ring's period falls from 250.2 ps in its first cycle to 244.9 ps after about 3 ns,
and the short run ended before that.

Fix: the short run lasts 4.2 ns, the period is taken from the edges after 3 ns, and the kicks
start after 3 ns. The bench now also takes each kick's phase in its own period from the
kicked runs and fails when any lies more than 0.03 of a period from its plan. Budgets made
before this check (runs noise/tt and noise/tt2) are not used.

The ring runs now start with their plates settled (doc/notes/model-bench.rst), so the short run
lasts 2 ns and the kicks start at 1.5 ns. The period is the short run's last period carried on
by its last change, because the ring still settles by about half its error a cycle there. At
tt the kicks then land within 0.009 of a period of their plan (run modelb/noise_b).
