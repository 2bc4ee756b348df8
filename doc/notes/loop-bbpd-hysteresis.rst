Bang-bang detector hysteresis
=============================

The first settling runs at tt never settled. Fine swung 14 LSB and trim 9 codes in a slow limit
cycle of about 250 reference cycles, with bb_early holding one value while e_k moved by
3.7 ps. A bisection of the detector's flip point in the settling circuit (benches/loop.py,
``trim_preset``) showed why: the static master-slave gc_bbpd flipped with fb_div 23.6 ps after
ref_inj when its latches started low and 27.0 ps when they started high, a hysteresis of
3.4 ps, some 13 fine LSB of e_k. The master's keeper fights the new data at the sampling edge,
so the stored decision moves the threshold.

gc_bbpd is now a TSPC flop whose second stage is precharged every cycle. A weak keeper on its
output q still left 2.6 ps, so q is dynamic, and the same bisection now gives 37.2 and 36.7 ps
from the two start states, 0.5 ps apart. The remaining difference comes from the charge left
on q, which a decision near the flip point does not fully overwrite.
