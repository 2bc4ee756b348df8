Loop bench results that depended on the machine
===============================================

The loop bench passed at ss, tt and ff in a clean clone here, and failed at a corner other
than tt on the CI machine with the same commit: there the bench gave no figure at that corner,
so out_duty and trim_margin, which are not pending, failed. ngspice computes a transient
with the C library's exp, log and pow, and glibc picks their code by the processor's features,
so two machines round the last bit apart and take different time steps. The bench was run here
again with glibc's FMA and AVX2 code turned off (``GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA``):
at ff, the top level's operating point in the path-delay run converged to a point with
3.55 A of supply current, and the transient stopped at its first time point with "Timestep too
small; trouble with node ref".

Cause: the path-delay run started from the top level's operating point, which is poorly
conditioned (the ring has no stable point, and the delay line's load channels float), and
which run the solver reached depended on rounding. The runs also had time limits in seconds of
their own, which a slower machine could meet.

Fix:

- The path-delay run starts from the latches' initial conditions (uic), as the transistor
  loop runs already did, and every delay is measured after 4.5 ns, once the ring has settled.
- No ngspice run in a bench has a time limit of its own; the bench's minutes in signoff bound
  the whole, so what a bench computes does not depend on the machine's speed.
- With the FMA and AVX2 code turned off, the loop bench of this change ran at tt and ss
  without a failure, and gave the same tt figures to 0.003 ps; at ff, two earlier forms of
  it ran so without a failure, and the final form ran at ff with the machine's own library
  only. Those runs had room for 480 settling cycles; the bench now has 640, because ff
  settled at cycle 430.

Every figure here is from the schematic, in the loop bench's path-delay run at ff.
