Delay line bench run time
=========================

Cause
-----

The dly bench is given 4 minutes a corner in sign-off, and the whole sign-off must stay within
200 CPU minutes. When every code was started from zero (``uic``) with the reference edge at
450 ps, the bench took 11 to 18 minutes a corner with two ngspice runs side by side.

Each code was then one transient of 650 ps at a 1 ps step. At tt, ten codes took 15.5 CPU
seconds for 6710 time points, about 2.3 ms a point for the roughly 115 BSIM-CMG devices of the
deck at 2.5 Newton iterations a point. 450 of the 650 points went to the settling of ``y`` after
power-up, and 512 codes cost about 13 CPU minutes at tt.

Fix
---

Each code now starts from its own operating point, so nothing has to settle before the edge. The
reference edge comes at 20 ps, and a ``stop when`` ends the run once ``ref_dly`` passes 90 % of
the supply, a few picoseconds after the measured crossing. A code then runs for about 110 to 220
ps at the 1 ps step instead of 650 ps. Every bit still comes through its kit driver, and every
code is still a simulation of the line at the corner.

The operating point fails by direct Newton iteration at every code and needs gmin stepping,
with a short transient as the last fallback (doc/notes/bench-operating-point.rst).

Agreement with runs from zero
-----------------------------

Run ``python3 benches/dly.py compare`` with the corner settings that signoff gives the bench to
compare the two starts on twelve sample codes, including the carries 127 to 128 and 255 to 256.
It prints each code's delay from rest and from zero with the edge at 450 ps, and the largest
difference as ``sample_difference_ps``.

The table gives the largest difference over the sample codes from the bench's decks at the
signoff corner settings (schematic). The runs from zero with the edge at 450 ps are the old
bench. At the top codes they are not yet settled, as doc/notes/bench-operating-point.rst
estimates, so the six codes from 255 up were run from zero again with the edge at 1200 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - From rest less from zero, edge at 450 ps (ps)
     - Code
     - From rest less from zero, edge at 1200 ps (ps)
   * - tt
     - 0.010
     - 510 and 511
     - 0.0001
   * - ss
     - 0.049
     - 511
     - 0.001
   * - ff
     - 0.013
     - 511
     - 0.0056

The carries 127 to 128 and 255 to 256 agree within 0.002 ps in every run. From rest the
bench therefore gives the settled delay, and the old bench read the top codes at ss up to
0.05 ps short.

Results
-------

Figures from the dly bench (schematic), each from ``signoff sim signoff/gullclock.toml dly
--corner C --out build/runs/dlyfast/C``. The wall and CPU minutes are those of the whole
command, with two ngspice runs at a time on a machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - delay0_ps
     - range_ps
     - step_max_ps
     - monotonic
     - Wall minutes
     - CPU minutes
     - Machine load
   * - tt
     - 53.609
     - 53.724
     - 0.1186
     - 1
     - 2.65
     - 5.09
     - about 8
   * - ss
     - 75.912
     - 64.061
     - 0.1328
     - 1
     - 2.98
     - 5.66
     - 3 to 8
   * - ff
     - 40.056
     - 50.174
     - 0.1146
     - 1
     - 6.71
     - 11.59
     - 18 to 24

The ff run missed the 4 minutes and the 6 CPU minutes, and a first ff run took 6.56 wall
minutes and 11.77 CPU minutes. The cause has not been found. Two ff codes (100 and 101) run
alone while the load was above 20 took 0.43 CPU seconds each (230 time points and 1022 Newton
iterations with the operating point), which would give about 3.7 CPU minutes for the table, so
the load alone does not explain it. Seven ff codes needed the transient fallback for their
operating point, and the time of each code has not yet been logged.

Forms that were not kept
------------------------

These were run at tt on codes 250 to 259 before the present form.

.. list-table::
   :header-rows: 1

   * - Form
     - CPU seconds a code
     - Largest difference from runs from zero (ps)
   * - from zero, edge at 450 ps, 1 ps step (old bench)
     - 1.55
     - (reference)
   * - one transient per group of codes, code stepped through the driver inputs after each
       edge, 600 ps a code, 1 ps step
     - 1.8
     - 0.003 (0.0055 at ss, 0.002 at ff)
   * - the same with 1000 ps a code
     - (stopped)
     - "Timestep too small" at the ninth edge
   * - the same with steps up to 5 ps between edges
     - 0.65
     - 0.45
   * - the same with steps up to 20 ps and ``trtol=0.5``
     - 0.7
     - 0.6, with steps running backward
   * - from zero with ``.ic`` at the rest levels, edge at 100 ps
     - 1.0
     - 13.6 at code 511

Stepping the code through its drivers saves no time at a 1 ps step. After every reference edge
``y`` must fall and settle to within a fraction of a millivolt before the next rising edge, which
takes as long as the settling after power-up. Longer steps between edges let the time step
control place the points on the edge, and the delays then move by more than the 0.1 ps steps
that the bench resolves. The ``.ic`` start leaves the device charges of the OSDI models out of
step with the node voltages, so the line takes as long to settle as from zero.

Without a wire load on the bench's own nets (``ref``, ``pd_b``, ``inj_a``, ``clk_n`` and
``latch_g``), every transient with steps above 1 ps stopped with "Timestep too small" at
``pd_b`` on the first edge. The bench now carries one wire load on each of these nets, which
moves the tt delays by about 0.07 ps.
