Solver noise in the delay steps
===============================

With ngspice's default ``reltol`` (1e-3), and still at 1e-4, single steps of the code sweep came
out as a pair such as 0.04 ps and 0.21 ps around a true step of 0.13 ps at ss. A smaller time
step did not change them, so the error came from the Newton tolerance and not from the time
grid.

The dly bench now sets ``reltol=1e-5``. The spurious pairs are gone, and the run time did not
grow measurably.

The bench later moved to the KLU solver, with which ``reltol=1e-4`` gives the same delays as
``1e-5`` to 0.001 ps over 64 codes at ss, and it now runs at ``1e-4``.
