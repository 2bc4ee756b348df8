Trim does not settle in a noiseless settling run
================================================

In the settling run at tt (after the fits of doc/notes/loop-detector-edges.rst) trim reached
the narrow gear and then moved between codes 212 and 214 for 400 reference cycles without
gc_trim reporting settled; at ss the same happened in every settling run so far. Earlier tt
runs settled at cycles 199, 296 and 364, each with other fitted values.

Cause: without noise, the detectors' decisions follow a fixed limit cycle. Fine steps 1/8 LSB
a decision and the DCO takes only whole codes, so e_k swings by one code's worth (0.2 ps at
tt) over some 16 cycles, and the APD's decisions come in runs. At each of the two trim codes
either side of the balance, the runs lean one way by more than 1 in 8, so over 64 cycles the
accumulator passes L/2 = 8 and the settled condition of the plan (two reversals and the
accumulator within L/2 for 4L cycles) never holds. Whether it holds depends only on where the
balance falls between two trim codes. In the real loop the ring's jitter dithers the
decisions, and the accumulator walks about zero.

Fix in the loop bench: the behavioural ring adds an assumed jitter of 0.3 ps rms to each
cycle's Nth edge, drawn from a fixed seed of its own for each cycle, so that a continued run
draws what an unbroken one would. 0.3 ps is an assumption, not an estimate: the noise budget
that will give the ring's jitter is not built, and when it is, the bench takes its figure.
The transistor runs have no jitter. No jitter figure of the design comes from this run.

The plan's settled condition itself is left as it is. With decisions that dither freely, a
walk of 64 steps stays within ±8 about one time in three, so the condition is met within a few
hundred cycles; the logic testbench covers it with fixed decision patterns.

Every figure here is from the schematic, in the loop bench's settling runs at tt and ss.
