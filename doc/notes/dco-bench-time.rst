Run time of the dco bench
=========================

The dco bench needs about 25 minutes for one corner and temperature end on the shared machine,
against its 10 minutes in signoff/gullclock.toml (20 minutes in CI). It prints the wall time of
each group of runs as a progress line, the CPU time of its simulations at the end, and its own
run time as dco.bench_minutes.

Where the time goes
-------------------

Nearly every run is held at the 1 ps maximum step for its whole length. A 3.35 ns frequency
run at tt, 0 C (band 0, fine 0) writes 3367 time points and takes 25.5 s of CPU time while the
machine is loaded, so the cost is about 7.6 CPU seconds for each simulated nanosecond. The
bench simulates about 370 ns in all, which at that rate is 47 CPU minutes before any start-up
cost, four times the 12 CPU minutes that one run can take within CI's budget.

The table gives the groups of a run at tt, 0 C (dco bench, schematic, run folder
build/runs/dcofast/tt0) with three ngspice processes on a machine whose load was about 12 on
8 cores. signoff stopped the run after 20 minutes, while the second settling run stood at
49.8 of its 55.5 ns and 9 of the roughly 30 seeded runs were done. The group times are those
that the bench printed, and the process time is the sum of the lengths of the group's runs.

======================== ====== ============== ============ ==============
Group                    Runs   Simulated (ns) Wall (s)     Process (s)
======================== ====== ============== ============ ==============
band sweep               64     113.5          611          1770
band search and drift    7      10.5           75           75
kick runs                2      22.2           74           145
4 GHz code search        4      12.0           72           100
fine steps               12     36.0           330          300
supply runs              2      6.0            153          48
reference edge, window   6      4.6            43           44
settling runs            2      106.0          unfinished   780 so far
seeded runs              30     45             unfinished   122 for 11
======================== ====== ============== ============ ==============

The code search and fine step rows share 402 process seconds in the ratio of their runs, and
the seeded row counts about 30 runs at about 1.5 ns each.

The whole run comes to about 62 process minutes. Even with three processes busy at every
moment it would need 21 minutes on this machine, so the time cannot be won by ordering the runs.
The sweep costs 15.6 process seconds a nanosecond against 6 to 8 for the long runs, because
each of its runs also pays for ngspice's start and an operating point that needs gmin
stepping (2.4 s alone).

The band sweep and the two 50 ns settling runs hold most of the time. The settling runs start
only when the 4 GHz code is known, so they end the bench together with the seeded runs.

Larger time steps
-----------------

A larger maximum step would cut the cost in proportion, but the block does not run with it.
The deck above stopped with "Timestep too small" at 2.5 ps and at 5 ps, each time between 0.05
and 0.4 ns with the trouble reported on band0. It failed in the same way with every change
that was tried at 2.5 ps:

* gear integration (maxord 2) in place of trap
* itl4 = 100
* rshunt = 1e12
* gmin = 1e-15
* a 0.6 fF wire load on every code line
* the print step raised to 2.5 ps along with the maximum step

The band 31, fine 0 and band 0, fine 4095 decks failed in the same way at 2.5 ps. The
failure does not belong to one net. With band0 driven straight from a source (a diagnostic
deck only) the trouble moved to vdd_code, and with every code line driven from sources it moved
to selb. The cause lies somewhere in the block and has not been found.

The same deck runs to the end at 1 ps and at 1.5 ps. At 1.5 ps it takes 20.5 s of CPU time
against 25.5 s, and its frequency reads 6.1694 GHz against 6.1728 GHz (0.055 % lower), which
moves fmax_ghz by more than its last printed digit. KLU in place of Sparse 1.3 gave the same
frequency to eight digits and no gain in time. Every run in the bench therefore keeps 1 ps.

Shortcuts that were not taken
-----------------------------

Each frequency of the band sweep is the mean over the first few periods after the start,
while the plates still settle and the period reads up to 2 % long. A sweep in one transient
that steps the band code, or runs with other lengths, would read settled frequencies instead,
and fmin_ghz, fmax_ghz and overlap_min_pct would move by much more than their resolution.
The start and toggle settling windows could share one 100 ns transient, but that saves only
5 ns of the 106 ns and makes the longest run twice as long.

Changes
-------

The kick runs need only the band in use, so they now start as soon as the band search ends
and run beside the neighbour, drift and code-search runs, which use one process at a time.
Every deck is unchanged, so the figures are the same as before.

Open items
----------

The bench does not fit its time. Every figure is still made as before, and none was compared
with a shortcut because no shortcut was found that keeps the figures. The run at tt, 0 C above
printed no figures because signoff stopped it, and no run was made at tt, 100 C, at ss or at ff.
To fit, gc_dco must run at a maximum step of 2.5 to 5 ps (about 50 to 100 steps a ring period),
which first needs the cause of the failure found in the block, or the bench's minutes
must be raised to about 30 with its cost of about 60 CPU minutes a run accepted.
