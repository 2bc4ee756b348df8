Fine DAC weights that hold over corners and wire loads
======================================================

The first fine DAC had twelve binary capacitors on r2, each with its own switch sized for an
on-resistance times capacitance near 0.5 ps. Each capacitor was sized to include the off-state
load of its own plate (switch junction and wire) at cwire 0.15 fF and cspread 1. The large
bits' plates are mostly switch junction, which does not follow cspread, and the small bits'
plates are mostly wire, so the weight ratios moved with the corner. The fine step at a carry
beside the 4 GHz code reached 371 ppm at ss, 0 C, the 2047 to 2048 step went negative at ff,
and with doubled wire loads the same carry would step by tens of LSB.

Cause
-----

A cell with ring-side capacitor C and a plate whose total capacitance to vss is T (C, any
capacitor from the plate to vss, the switch junction and the wire) switches an effective load
of C²/T. When every cell has its own T, a change of the plate parasitics changes each weight by
a different share.

Fix
---

Every fine cell now has the same plate. Each cell is a unit-sized capacitor of 1.8448 fF
split between the ring side (C) and vss (the rest), a 3-fin switch, one wire load and one
pull-down resistor. The weight of a cell is C²/T with T the same for all cells, so bit k has
C = 1.8448 fF times 2^((k - 8)/2), and a change of the plate parasitics moves every weight by
the same share. The unit cell (bit 8) has all of its capacitor on the ring side, about ten
times its plate parasitics (0.18 fF).

========== ================== ==================== ==============
Bit        Unit cells         Ring side C (fF)     Switch fins
========== ================== ==================== ==============
0 to 7     one cell each      0.1153 to 1.3045     3
8          1                  1.8448               3
9          2                  3.6896               6
10, 11     three lines of 4   7.3792 each          12 each
========== ================== ==================== ==============

A bit of several unit cells is one device with every size, capacitor and wire load scaled by
the count. fine10 and fine11 are decoded inside gc_dco into three thermometer lines of four
units each (fine10 or fine11, fine11, fine10 and fine11). Every line, binary or thermometer,
passes two static gates scaled by its unit count, and every fine input is loaded to 32 fins,
so the switch lines cross a carry within a few picoseconds of each other.

Small-signal check
------------------

An AC run at 4 GHz of every cell from a source at 0.3 V (the middle of the r2 swing) gives
each cell's switched capacitance. The carry error, the step at each carry less one LSB, is
under 0.01 LSB for every bit at tt, ss and ff, at 0 and 100 C, and with cwire doubled. The
same check of the first DAC gave +1.7 LSB at ss, -3.7 LSB at ff and +126 LSB with doubled wire.
In transient runs (dco bench, ss, 100 C, band 0) every kind of step within 64 codes of the
4 GHz code (2305) is monotonic. The steps below bit 7 lie between 71.5 and 72.9 ppm, and the
carry into bit 8 is 92.7 ppm. The settled 2047 to 2048 step is 60.3 ppm at ss, 100 C
(band 0) but 207.9 ppm at tt, 100 C (band 7), so at that carry the large swing of the unit
plates moves their weight by about 0.2 % against the small cells, which the small-signal
check cannot show (see the DCO design note).

Cost
----

The off-state load of the fine DAC grew from 4.3 to 5.2 fF at tt, because the small cells now
carry more of their capacitor on the ring side. The unit switches and their gates are smaller
than before, and the ring's top frequency rose with the change (5.07 GHz at ss, 100 C).
