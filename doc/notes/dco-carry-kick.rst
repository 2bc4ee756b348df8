Phase kicks at the large fine carries
=====================================

At a major carry such as 2047 to 2048 the fine DAC turns about 1023 LSB of cells off and 1024
LSB on. In the first DAC the MSB was one kit driver gating a large switch, so its line lagged
the small bits by some 20 ps and the code passed through 0 or 4095 for that time, a phase hit
of about 3 ps.

The upper two bits are now decoded inside gc_dco into three thermometer lines of four unit
cells each, and every line (binary or thermometer) passes two gates scaled to its load, with
every fine input loaded alike. In a transient at tt the switch lines of a 2047 to 2048 change
cross within 1.6 ps of each other, so the glitch from the skew is near 0.1 ps.

The carry still kicks the phase by much more, because of charge rather than timing. An off
plate follows its ring node through the capacitor, so it swings about its settled level of 0 V.
When its switch turns on, the plate is pulled to vss at once and its share of the ring node's
swing (the cell's switched capacitance times the ring node's distance from its average) is
dumped onto r2. The cells that turn off at the same moment keep their charge and hand back the
same amount only as their pull-down bleeds it, over about 0.5 ns. The difference lands as a
phase kick that depends on where in the ring cycle the code changes.

The dco bench measures the kick in every sign-off run, at both temperature ends of every
corner, in the band in use. Each kick run starts at the lower code, changes to the upper code
at 5 ns and back at 8 ns, and carry_kick_ps is the largest of the four kicks. The figures below
are from the schematic, with the blocks as they stand.

=================== ====== ================ ================ =========================
Run                 Band   2047 to 2048     1023 to 1024     Run folder
                           up, back (ps)    up, back (ps)
=================== ====== ================ ================ =========================
tt, 0 C             8      -8.58, -8.07     -0.27, -0.02     build/runs/dco/new_tt0
tt, 100 C           8      -3.34, -1.69     -1.54, +0.06     build/runs/dco/final_tt100
ss, 0 C             1      +0.85, -5.99     -0.42, +2.08     build/runs/dco/new_ss0
ss, 100 C           1      -1.67, -0.07     -1.34, +2.54     build/runs/dco/new_ss100
ff, 0 C             24     -3.27, -2.24     -2.76, -1.93     build/runs/dco/new_ff0
ff, 100 C           22     -5.59, -5.17     +0.07, -4.16     build/runs/dco/new_ff100
=================== ====== ================ ================ =========================

The kick depends on where in the ring cycle the change lands, and each run samples one phase
of each change. The cold end gave the larger kick at tt and ss and the hot end at ff, and the
former runs gave 7.24 ps at tt, 100 C (band 7) and 11.04 ps at ss, 100 C (band 0, with gate
loads on the fine inputs since taken out), so neither end is the worse one in every sample, and
the bench measures both. The two kick runs cost about 1.5 to 2 CPU minutes a run. The kick is taken from lines
fitted 1 to 3 ns after the change, while the plates that turned off still settle, so part of
it is that settling.

At the hot end the 2047 to 2048 kicks now come from the settling run (see the note on settling),
which starts at 2048, changes down to 2047 50.5 ns after the start and back up 50.5 ns later,
so the fit before each change sees plates that have run for 48 ns. The 1023 to 1024 kicks and
the cold end keep their own runs, unchanged. The hot end's 2047 to 2048 kicks therefore sample
other phases than the table above (schematic, run folders build/runs/dco3/tt_final, ss2 and
ff1).

=========== ====== ================ ================ ====================
Run         Band   2047 to 2048     carry_kick_ps    carry_kick_ps
                   up, back (ps)    before (ps)      now (ps)
=========== ====== ================ ================ ====================
tt, 100 C   8      -9.87, -2.90     3.34             9.87
ss, 100 C   1      -4.95, -5.73     2.54             5.73
ff, 100 C   22     -0.65, -1.05     5.59             4.16 (1023 to 1024)
=========== ====== ================ ================ ====================

The single phases in the table above gave 0.02 to 8.6 ps, so the tt value of 9.87 ps is a
little beyond that spread and the others lie within it. The row's 0.2 ps limit is missed at
every corner, before and now.

Switch gates driven through an RC of about 200 ps spread the dump over a ring period, but the
switches then turn on and off at different gate voltages on a rising and a falling edge, so
the new cells come in about 60 ps before the old ones leave. At tt this gave +3.8 and +0.8 ps
for 2047 to 2048 and back, so the sharp edges were kept.

The kick scales with the size of the swap. Meeting the 0.2 ps budget needs the fine cells
near the operating codes to be thermometer coded in units of a few LSB (with only the lowest
bits binary), so that no carry the loop crosses swaps more than a few tens of LSB.
