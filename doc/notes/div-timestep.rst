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
