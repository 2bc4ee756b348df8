Rise times of ref_inj and fb in the apd bench
=============================================

The apd bench drives the reference through gc_refbuf onto ref_inj, and the ring's fb comes from
gc_dco at the 4 GHz code that the bench finds. The detector compares the two edges through the
mux copies, so any difference between their slopes reaches cmp_ref and cmp_fb. The bench now
prints both rise times, from 20 to 80 % of the supply, in the band in use.

=================== ===================================================================
Figure              Taken from
=================== ===================================================================
ref_inj_rise_ps     the injected ref_inj edge of the nominal search's run nearest the flip
fb_rise_ps          the mean of fb's two rising edges after 2 ns of the start run (window open
                    until 20 ps, then free-running, reference low)
rise_mismatch_pct   ref_inj's rise time less fb's, in percent of fb's
=================== ===================================================================

Both come from runs that the bench makes anyway, so the figures cost no simulation. They are
the apd bench's counterparts of the dco bench's figures of the same names. The dco bench takes
fb's rise from its 3 ns run at the 4 GHz code and ref_inj's from its window run, both at 0 and
100 C, and the apd bench at 25 C with its own code.

Results
-------

All from the schematic, with gc_refbuf as it stands (runs build/runs/dco3/apd_tt, apd_ss and
apd_ff).

====== ========== ========== ========== =========== ================ ============
Corner Band, fine ref_inj    fb rise    Mismatch    offset_ps (same  CPU minutes
                  rise (ps)  (ps)       (%)         as before)       (before)
====== ========== ========== ========== =========== ================ ============
tt     8, 2056    16.65      18.91      -11.9       0.970            1.91 (2.23)
ss     1, 1871    25.39      25.12      +1.1        0.994            1.99 (2.40)
ff     23, 2302   11.61      15.45      -24.8       0.976            1.80 (2.16)
====== ========== ========== ========== =========== ================ ============

The offset and every other figure of the bench are those of the CI run of commit 7578a75, and
the CPU minutes in brackets are that run's. The bench runs the same decks as before, so the
difference in CPU minutes comes from the machine. The dco bench gives the same picture in its own bands (-10.6 and -8.8 % at
tt, +2.6 and +3.0 % at ss, -22.8 and -24.1 % at ff, at 0 and 100 C).

Review finding E5 asks the replica in gc_refbuf to track the band where the two rise times
differ by more than 5 %. The mismatch is within 5 % at ss only. At tt and ff ref_inj rises
12 and 25 % faster than fb. The replica's load is fixed, while the band load on r2 grows with
the band in use (band 1 at ss, 8 at tt and 23 at ff), and fb's edge slows with it. The finding
stays open in gc_refbuf, whose replica is not changed here.
