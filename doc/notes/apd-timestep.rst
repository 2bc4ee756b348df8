Decision noise and time-step failures in the apd bench
======================================================

The offset search needs the flip point to within a few hundredths of a picosecond, and the default
tolerances did not give that. With reltol=1e-5 and a 5 ps maximum step, decisions near the flip
point changed from one run to the next by 0.1 to 0.2 ps, and the kickback deck showed a false
0.1 ps shift between decisions. With reltol=1e-6 the decisions agree with a run at a 0.5 ps
maximum step to within the 0.025 ps grid, and the maximum step can then be raised to 20 ps
outside the edges, which halves the run time.

At reltol=1e-6 some seeds stopped with "Timestep too small" at the first nanosecond, before any
edge. The operating point leaves the keeper latch balanced between its states. The bench now sets
.ic on the latch nodes (xdut.hold low, xdut.hold_n high) and uses abstol=1e-10. The gc_bbpd check
deck failed the same way until its master and slave nodes were given an .ic, so any deck that
contains these latches should set their state.

Decisions near the flip point are still not monotonic in some rounds, in the same way at every
tolerance tried. That comes from the circuit, not from the time step (see the note on the
detector's dependence on its previous decision).

The StrongARM latch that replaced the arbiter met a related failure. In a stand-in deck (the
latch driven by inverter chains from ideal sources), with reltol=1e-5 or 1e-6 and the default
trtol, runs whose time difference lay within a few tenths of a picosecond of the flip stopped
with "Timestep too small" while the latch regenerated. With trtol=1 the same runs completed, so
the apd bench sets trtol=1, and every run of it at tt, ss and ff completed.
Its start-up run still sets .ic on the set-reset latch (xapd.hold low, xapd.hold_n high), for
the same reason as before.
