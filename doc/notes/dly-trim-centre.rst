Settled trim at the bottom of the range
=======================================

An early ``gc_refbuf`` drove ``ref_inj`` through two small inverters. With it, ``ref_dly``
trailed ``ref_inj`` by about 25 ps at code 0 at tt, because the loads on ``y`` add a fixed delay
of about the same size as the range. The divider's fb to ``fb_div`` delay plus the
``gc_bbpd`` setup offset is about 34 ps at tt, so the realignment loop would have settled near
code 90 at tt, and lower at ff where the divider is faster.

The injection branch now copies ``inv2``, its resistor and the ``r2`` load of the ring. The
rise-time match needs this in any case, and it brings the delay from ``ref`` to ``ref_inj`` to
about 60 ps at tt. With the blocks as they stand, the estimated settled code is 30 % at ff, 50 %
at tt and 63 % at ss.
