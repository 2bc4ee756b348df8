Settling run stalled at its first time point
============================================

In the CI run of commit 0e56d70 the settling run at ff stopped with "Timestep too small" at
20 ps, before the logic had logged a cycle, and the loop bench failed on the empty logic log
and ring log. The trim codes now pass the kit's logic cells, and at ff their edges, taken
20 ps after the start from an operating point with every code at 0, stall the 6 ps largest
step. Rerunning that deck gave the same stall at 6 ps and none at 5, 4, 3 or 2 ps.

A run that stalls before its first cycle is now continued like any other stall: the bench
reads its empty logs, keeps no cycle from it and starts the next run at the next smaller
largest step. tests/test_loop.py covers the empty logs and the continuation. A later loop run
at ff (loop bench outside signoff) stalled at the start and again at cycle 5, and went on both
times; it had not finished when these figures were written.

Edge check at the end of a stalled run
--------------------------------------

At ss (build/runs/int/loop_e_ss, schematic) a settling segment stalled 7 ps after an fb edge had
crossed mid-swing, and the bench failed with "fb has 6 Nth edges, the ring logged 5": the check
left out a logged edge whose whole ramp was not through, but counted the crossing that the run
had already made. Edges within the last ramp's time of a run are now left out on both sides.
tests/test_loop.py has the case.

Continuation that stalls at the same point
------------------------------------------

In the CI run of commit 8aff331 the settling run at ff stalled at cycles 10, 15, 21 and 30 at
the 40 to 6 ps steps, went on to cycle 91 at 4 ps and to 107 at 40 ps, and then every
continuation from cycle 108 stalled at 5.089 ns, just after its first reference edge, at every
largest step from 40 to 4 ps. Each of those continuations started from the same replayed state
with the same ring error, so each met the same stall, and the run was stopped once it was clear
that the last try would repeat it. The blocks had changed since the ff run that settled at 4 ps
(the early clock tap), which moved the injection fit and the presets.

A continuation that makes no new cycle before it stalls now starts its ring 0.5 ps later than
the one before, so that the next try does not repeat the same deck, and the steps go down to
3 ps. The half picosecond is a phase step of one cycle, which the loop takes out like any
other, and it is far below the 20 ps start error of the first run.

Settling run with the decoupled code supply
-------------------------------------------

The settling run's trim drivers now run from the decoupled code supply (loop-locked-stall.rst),
and its reference keeps the bridge's straight ramp. In a two-cycle settling deck at trim 256
this passed at 40 ps, where the deck as it was stalled at 9.1 ns. The whole settling run at tt
(build/runs/loop/tt1, schematic) still stalled:

* at its first time point (22 ps) at 40, 30 and 20 ps, with "singular matrix" warnings on
  internal nodes of gc_bbpd's and gc_dly's devices (``n.xbbpd.np3#t``, ``n.xdly.nc8#di``)
  together with ``vsupply#branch``, and
* in cycle 49 at 6 ps and again at 5 ps, with the co-simulation's "time reversal" lines
  before each stall,

and then ran on at 4 ps to cycle 279, where trim settled. At ss (build/runs/loop/ss1) the
run stalled once, at cycle 150 at 40 ps, and settled at cycle 194 at 30 ps.

The stall at the first time point came from the codes. The co-simulation drives every code at
0 through the operating point and the start codes 1 ps after it, so five of the nine trim
drivers switched at once (214 at tt, where 256 switches one), and the solver took a long first
step across them. A two-cycle settling deck with the tt run's fit and start codes
(build/runs/loop/study/settle_start) stalled at 22 ps at 40 and 20 ps, and completed at 40,
30 and 20 ps once a dummy source with a corner every 5 ps held the step short over the first
0.5 ns. The settling deck now carries that source (``pace_source``) up to 400 ps after its
replay releases trim, so a continuation meets the same short steps when trim moves from its
preset to the replayed code; a continuation of 79 replayed cycles then ran at 40 ps.

The stalls within the run came from the codes too. The tt run stalled at 211.073 ns, 2 ps
after a trim change had finished its ramp: the reference fell at 211.000 ns, the model's logic
clock follows it by 50 ps, the co-simulation by 1 ps more, and the bridge ramps for 20 ps. The
step after the ramp's end crossed the delay line's answer to the new code. A
second dummy source (``code_pace_source``) repeats the same 5 ps corners over 120 ps from each
cycle's code change, every reference period.

With both sources, the whole settling run from the tt bench run's fit and start codes
(build/runs/loop/settle_tt_code, schematic) ran at 40 ps from start to end without a stall and
settled at cycle 210 at trim 206 and fine 2362.25, in 3.2 CPU minutes. Without the per-cycle
source (build/runs/loop/settle_tt) it stalled in cycle 50 at 40 and at 30 ps, ran on at 20 ps,
settled at cycle 280 at the same codes, and took 4.1 CPU minutes; the bench run at tt took 10.6.
The whole bench has not run again with the two sources.

The run starts in TRIM's wide gear (L = 4), as the sequencer starts realignment after INJECT:
trim stepped once every four cycles from its start at 214 down to 193, 13 codes past its preset
of 206, before its first reversal, and then back up to 208. Most of its 279 cycles are that
walk and the narrow gear's quiet count, not the start.
