Operating points that fail behind the code drivers
===================================================

Once every trim bit of the dly bench came through the kit's ``BUFx2_ASAP7_75t_R``, ngspice
failed the operating point at a few codes of each corner (for example 255 and 510 at tt with
Sparse 1.3, and 1, 3 and 16 at ff and tt with KLU). Direct Newton iteration fails at every
code of this deck, even with the delay line taken out, and dynamic gmin stepping usually
recovers. Where it does not, source stepping fails as well, and ngspice's own transient
fallback, which takes 100 ns steps, ends in "Timestep too small". The run then aborts with
exit code 0 and the bench fails on the log.

A fallback in 5 ps steps over 2 ns (``optran 1 1 1 5p 2n 0``) found every operating point of
the tt and ss sweeps. At ss and 0 C, though, the operating point of code 30 left a state from
which the transient crawled in steps of a few femtoseconds and had covered 7 ps after
10 minutes. The fallback alone, without Newton and gmin stepping first, failed at code 256 at
tt. The operating points also leave the internal nodes of loads that are off undefined, and the
way each was reached moved single delays by up to 0.025 ps.

For a while the bench skipped the operating point and started every code from zero (``uic``),
with the reference edge at 450 ps, once ``y`` had settled from the kick that the loads give it at
power-up. That kick decays with the time constant of ``y`` behind the 4-fin nmos of the loaded
stage, about 54 ps at ss and code 511. Each code then took about three times as long as from an
operating point, and the bench missed its minutes (doc/notes/dly-bench-time.rst).

The bench now takes the operating point again, with ``optran 1 1 1 5p 2n 0`` so that gmin and
source stepping come first and the 5 ps transient serves only where they fail. Every code of
the tt, ss and ff sweeps found its operating point this way. The sample codes agree with runs
started from zero (doc/notes/dly-bench-time.rst). If an operating point fails, ngspice ends with
"Timestep too small" or leaves the measure out, and the bench fails.
