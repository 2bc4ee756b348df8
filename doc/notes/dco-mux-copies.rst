Mux copies for equal fb and ref_inj edges
=========================================

In the first loop the Nth fb edge was unlike every other fb edge. During the injection window
selb is low, so NAND_A is blocked and fb drove no Miller load. That edge rose in 12.5 ps (20 to
80 %) while ref_inj, which drives the enabled NAND_B, rose in 16.5 ps. The aperture detector
compared these two edges of different shape, and realignment rested several picoseconds away
from e_k = 0 (+2.41 ps at tt).

gc_dco now contains two copies of the mux gates. NAND_A2 takes fb on pin A and sel on pin B,
and NAND_B2 takes ref_inj on pin A and selb on pin B. In every cycle fb and ref_inj each drive
one enabled and one blocked NAND of the same size, so the Nth fb edge has the same load as the
others. The outputs of NAND_A2 (cmp_fb) and NAND_B (cmp_ref) go to gc_apd. In the window both
are enabled gates under the same load, and each falls once a reference cycle.

The four NAND outputs are loaded alike:

============ ====================================================================
Output       Load
============ ====================================================================
na           NAND_C pin (ring), copy of a gc_apd input inverter
cmp_ref      NAND_C pin (ring), gc_apd input inverter outside the block
cmp_fb       copy of a NAND_C pin, gc_apd input inverter outside the block
nb2          copy of a NAND_C pin, copy of a gc_apd input inverter
============ ====================================================================

A NAND_C pin copy is the full NAND_C with its other inputs tied to vdd, and its output goes
through a copy of Rmx into a copy of inv1's gate, so the pin carries the Miller charge of an
enabled input. The gc_apd input copy is a 2/2 fin inverter whose output drives one more 2/2
fin gate and a wire load. Because the copies switch only once a reference cycle, they add
almost no power.

The second NAND on fb slowed the ring by about 1.4 % (4.852 to 4.784 GHz at ss, 100 C, band 0,
fine 0). To win this back, Rmx and Rr1 were lowered from 2250 to 2150 ohm. Rr2 was kept,
because gc_refbuf copies it.

Results
-------

The rise times below come from the schematic, dco bench at tt. The free-running figure is
the mean of the fb edges at the 4 GHz code. The window figures are the single fb edge and ref_inj edge of one injection, with
ref_inj aligned to the ring's own edge.

================================== ========== ==========
Figure                             tt, 0 C    tt, 100 C
================================== ========== ==========
fb rise, free running (ps)         16.63      19.69
fb rise, Nth edge in window (ps)   16.13      18.91
ref_inj rise, window (ps)          16.42      19.51
compare skew (ps)                  -0.035     -0.032
mux residue (ps)                   -0.201     -0.186
================================== ========== ==========

The Nth fb edge now rises within 0.5 to 0.8 ps of the free-running edges and within 0.3 to
0.6 ps of ref_inj, where the first loop had 12.5 against 16.5 ps. The compare skew is the
ref_inj to cmp_ref delay less the fb to cmp_fb delay, so it is near zero when the two compared
gates are alike.
