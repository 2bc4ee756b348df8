Divider bench time step at ff
=============================

At ff with the DCO at band 0, fine 0, ngspice stopped with "Timestep too
small" at the gc_dco sel and selb nodes whenever the maximum step was above
1 ps. The same decks ran at 2 ps with every band and fine switch closed, so
the trouble comes with the open switches, whose capacitors leave a node that
only the switch junction holds.

The bench runs each count deck at 2 ps and, if ngspice gives up, once more at
1 ps. With the mux copies and the new fine cells in gc_dco almost every
free-running deck stopped at 2 ps, so the free-running, alignment and window
decks now run at 1 ps from the start.

For the run time (doc/notes/div-bench-time.rst) every deck now runs at 2 ps again and falls
back to 1 ps. In the runs of that note the count, band and window runs mostly finished at 2 ps,
and one band run at ff needed the fallback. A 3 ps step stopped the count run at tt on node
band0 after 1.8 ns, and 5 ps stopped it during the start at 0.1 ns, with or without
initial conditions on the code lines and with looser vntol, abstol or reltol.

XSPICE counters were tried for stepping N and ending the runs, and dropped. With an XSPICE
device in the deck ngspice cuts trtol to 1 for the whole run, and the ring then stopped at a
fast edge ("cause unrecorded"). ``.option xtrtol=7`` keeps trtol at 7. A bridge event that
fell a hair after an analog time point then cut the step to about 1e-24 s and stopped the run
at that event, at 1 ps as at 3 ps. ``minbreak=1e-13`` passed that point but the run stopped at
a later event. The bench now uses ngspice's own ``stop when`` and ``alter``, which add no
device and no breakpoint.
