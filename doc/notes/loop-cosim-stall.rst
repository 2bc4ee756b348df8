Co-simulation stalls in the settling run
========================================

The settling run co-simulates the logic and the behavioural ring in Icarus through d_cosim,
around the transistor reference path and detectors. At a largest time step of 4 to 10 ps,
ngspice stopped with "Timestep too small ... cause unrecorded" (or "trouble with node lck")
at a fast transistor edge, once every few hundred reference cycles, and always at the first
edge with steps of 10 ps or more. d_cosim cannot step back when ngspice rejects a time point,
and says so on "time reversal" and "XSPICE time is behind vtime" lines.

These measures keep the run going:

- The detectors' levels reach the logic through XSPICE flops clocked by the model's own
  mid-cycle clock, so no input of the co-simulation has a time that an analog crossing sets.
- No co-simulation event falls on the injected edge, where ref_inj is fastest.
- ``reltol=1e-4`` with a 6 ps largest step runs at about 1.4 s a reference cycle, where the
  default reltol needed 3 ps and three times as long.
- A run that still stalls is continued by a new one that first replays, 2 ps a cycle, every
  decision logged so far into the logic, and starts the ring with the error of the last whole
  cycle. A replayed run gives exactly the fine and trim sequence of an uninterrupted one
  (checked over 20 cycles at tt), so the continuation changes no figure.
- A 1 Tohm shunt on every node lets the operating point converge with the delay line's
  floating load channels, which failed at some trim codes.

The settling run checks every Nth fb edge at the detector against the behavioural ring's own
log and fails if one is missing or strays by more than 0.05 ps, so a lost event is never read
as a result.
