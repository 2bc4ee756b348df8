Divider bench run time
======================

The div bench is given 3 minutes a corner, and the whole sign-off must stay within 200 CPU
minutes. The bench as it was took 1152 CPU seconds (19.2 CPU minutes, 20.4 minutes wall) at tt
in the run ``build/runs/s10/div``, with two ngspice processes on a fully loaded machine, and the
CI run took 19 to 21 minutes a corner beside the other benches.

Cause
-----

Every deck held the ring at a 1 ps step for its whole length, about 7 to 18 CPU seconds a
simulated nanosecond depending on the machine's load, and the bench simulated about 130 ns.
The decks that print their own time (the free-running ones) give the table below. The count,
alignment and window decks run from a ``.control`` block, which prints no time, so their share
is the rest of the run split by simulated length, an estimate.

========================== ====== ============== ==================
Decks (tt, before)         Runs   Simulated (ns) CPU (s)
========================== ====== ============== ==================
fastest code               1      4.2            74
band bisection             5      21.0           336
counts, three cycles per N 3      about 84       about 600
alignment                  1      8.6            about 60
window                     1      about 11       about 80
========================== ====== ============== ==================

Changes
-------

* The count run counts each N once, in one run at the fastest code. ngspice stops in each
  fb_div pulse at count 4, N is changed there, and the run goes on, so each interval is divided
  by the N set in it and no interval is skipped. 99 ring periods replace about 500.
* The count run also gives the fastest period, so the separate free-running run is gone.
* The band search guesses the first band from the fastest period and reads each further band
  off a line through the two measured periods nearest 4.75 GHz. It needs two to four band runs
  of about 3 ns in place of five runs of 4.2 ns.
* Each band run has the divider in it and ends once the first window has closed and the ring
  has run eight settled periods, so it also serves as the alignment run.
* The window run ends at the fb fall after the second injected window.
* Every deck runs at a 2 ps step and falls back to 1 ps on a time-step failure
  (doc/notes/div-timestep.rst).

Every figure is still made, each ratio is still counted at the fastest code, and the window is
still measured at the slowest band that reaches 4.75 GHz. The band measure now takes settled
periods, so at tt it picks band 8 (4.765 GHz at 2 ps), where the former bench, which measured
the first periods after the start, took band 7 (4.875 GHz).

Results
-------

CPU time is user and system time of the whole ``signoff sim`` command, on the shared machine
with about eight other simulations running.

======== ============= ============= =========================================
Corner   CPU (s)       Wall (s)      Run
======== ============= ============= =========================================
tt       343           348           build/runs/divh/tt8
ss       335           336           build/runs/divh/ss3
ff       569           573           build/runs/divh/ff2
======== ============= ============= =========================================

At ff the search took five band runs, and one band run and the window run stopped at 2 ps and
ran again at 1 ps, which accounts for its extra time. A run at tt with an earlier gc_div and
one band run fewer took 298 CPU seconds (build/runs/divh/tt7).

The bench does not reach its 3 minutes. The count run alone simulates about 18 ns at tt and
21 ns at ss, 99 periods of the ring at its fastest code and the start, and costs about 180 CPU
seconds at 2 ps on this machine. A cheaper count needs gc_dco to run at a step of 3 ps or more,
which fails today on band0 (doc/notes/dco-timestep.rst).
