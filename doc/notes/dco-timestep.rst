Time-step failures in the dco bench
===================================

With a 2 ps maximum step, about one run in ten stopped with "Timestep too small" at random codes,
with the trouble reported on vdd or selb. Changing the supply resistance, the code-line
resistance or the integration method moved the failures to other codes but did not remove them.
A 1 ps maximum step gave no failure in several hundred runs at every corner, so every deck in
the bench uses 1 ps. The code lines are driven straight from sources, because a 1 kohm logic
output resistance on them made the failures more frequent.

The frequency depends on the step. At tt, band 6, mid-code, a 2 ps step gave 0.09 % less than a
0.25 ps step, and a 1 ps step 0.025 % less. A bench that looks for the 4 GHz code must use the same
1 ps step as the run that relies on it.

A run that changes the band code while the ring runs stopped with "Timestep too small" at 1 ps,
exactly at the pwl corner of one change (tt, 0 C, fine 4095, band 18 to 17 at 11.88 ns, with
the trouble reported on vfine10). The same run at 1.5 ps and four other stepped runs at 1 ps
passed every change. A stepped run that stops this way is repeated once with every change
0.5 ps later.

Driver inputs written as behavioural sources (a sum of tanh steps, which sets no breakpoint)
are no cure. At ff, 0 C a deck with such sources, even constant ones, ran in steps of 0.05 ps
from its first time point and took 116 CPU seconds for 200 ps, against 2.4 s with the same
levels from dc sources. The bench keeps dc and pwl sources.

At 1.5 ps a plain run of band 31, fine 4095 with every code held stopped with "Timestep too
small" at 0.79 ns at ff, 0 C (trouble on band0), so 1.5 ps is no safer than 2 ps there.

At ss, 0 C the 3 ns run of band 1, fine 1782, one of the fine-step runs, stopped with "Timestep
too small" at its initial time point (trouble on band0), so the bench failed there after its
sweep, band search and code search. The deck is the one that every fine-step run has used, and
no run of the former bench reached the fine steps at ss, 0 C. A repeat of such a run must keep
the start that its paired code sees, so no repeat is made yet.

Operating point at ss and 0 °C
------------------------------

In the dco bench's run at ss and 0 °C (build/runs/dcob/v5_ss0), the fine-step deck at band 1,
fine 1782 found no operating point: dynamic and true gmin stepping and source stepping all
failed, because the switch nodes of the off plates have no DC path but their pull-downs' leakage.
Every dco deck now carries ``.option rshunt=1e12 itl1=1000``, as the loop bench's decks do; the
1 Tohm shunt draws under 1 pA. The rerun at ss and 0 °C (build/runs/int/dco_ss0, schematic)
passed, and so did every dco run of the CI run of commit 49c9836.

Stepped runs at 2 ps
--------------------

The slowest code and the band sweeps now run at 2 ps (see the note on the bench's run time). At tt, 0 C both sweeps stop with "Timestep too small" at 2 ps in every run, the fine-0
sweep at 17.45 ns and the fine-4095 sweep at 12.54 ns, with the trouble on band0 and the step cut
to 2.5e-24 s (build/runs/dco3/tt3/spec/dco/tt_temp_0, sweep_f0_t0_at_2p.log and
sweep_f4095_t0_at_2p.log). Neither time lies at a code change. At 17.45 ns band0 sat at 1 mV
and the plate node under the band-0 switch on r2 at -0.17 V. The same deck stopped at the same
time with ``itl4=40`` and stopped at 58 ps with ``xmu=0.45``, so neither option is a cure. The
run is repeated at 1 ps with every change 0.5 ps later, which passes, so tt, 0 C pays for a
partial 2 ps run and a whole 1 ps run of each sweep. At ff, 0 C every stepped run stopped at
2 ps, the slowest code and the fine-4095 sweep at 0.16 ns, the fine-0 sweep at 2.35 ns and the
mid codes at 0.94 ns, and at ff, 100 C the fine-4095 sweep stopped at 15.85 ns and the other
end's mid code at 0.15 ns (build/runs/dco3/ff1), every time with the trouble on band0. A 0.6 fF
wire load on every code line did not move the stop of the slowest code at ff, 0 C, and
``gmin=1e-11`` moved it from 0.16 to 0.25 ns. No stepped run at ss or at tt, 100 C has stopped
at 2 ps. The mid codes, whose two ends make the drift, therefore run at 1 ps, so that a repeat
at one end cannot leave the two ends at different steps.

ngspice reports such a stop with exit code 0 in some runs and 1 in others. spice.run raises on
exit code 1 before it reads the log, so the former repeat, which looked for the words in the
error message, never fired on an exit code of 1. The bench now reads the run's log as well.
