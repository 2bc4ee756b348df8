Bang-bang detector in ACQ
=========================

In ACQ the ring runs free and the bang-bang detector compares ``ref_dly`` with ``fb_div`` as a
phase-frequency detector would. ``gc_bbpd`` reports the ring early only when ``fb_div`` is high
as ``ref_dly`` rises. The first ``gc_div`` held ``fb_div`` high for one ring period after the
Nth fb rise, so while the phases beat the detector read early about one decision in N. The
decisions were then mostly late, the loop filter drove fine toward faster codes, and the ring
ran away from the reference unless band search had already left it within a few ps a reference
cycle.

Result
------

The logic bench's cases with the typed-in nominal parameters, model, with the logic of commit
0565cb4 in ``rtl/``:

======================================== ===================== ==========================
Run                                      N = 16                N = 14, 15, 17, 18, 19
======================================== ===================== ==========================
``fb_div`` one ring period               lock after 1626       no lock in 50 000 cycles,
                                         cycles                CAL_FAIL after four
                                                               ACQ time-outs
``fb_div`` held for 7 ring periods       lock after 1626       lock after 1603 to 6565
(model study)                                                  cycles
======================================== ===================== ==========================

N = 16 locked with the narrow pulse only because band 12 leaves the ring 6 ps a reference cycle
fast there, which the proportional path can hold. At N = 14 the search left band 19 and fine
then walked to 1155 before ACQ timed out.

Fix
---

``gc_div`` must raise ``fb_div`` at the Nth edge and hold it for floor(N/2) ring periods, a
divided clock near half duty. The flop then reads early over half of every beat, so the
detector has a range of about ±T_ref/2 in ACQ. In lock the decision is still taken at the
rising edge of ``fb_div``, so TRACK does not change.

``gc_div`` now holds ``fb_div`` for floor(N/2) ring periods (doc/notes/div-design.rst), and the
model does the same by default. ``+fb_div_cycles=K`` (``--plusarg fb_div_cycles=K`` in
``model/run_model.py``) gives a fixed width of K periods as a study, and K = 1 is the one-period
pulse of the former divider.

With the half-duty divider, ``model/run_model.py`` locks from cold at every N (model). The
first column is the run with the typed-in nominal parameters, made while the divider was a
study. The second is the run with the parameters that the model bench measured at tt
(``build/runs/s10/model/spec/model/tt/model.params``, made with the former ``gc_div``), after
the default changed.

=====  ==============================  ==============================
N      Reference cycles to lock,       Reference cycles to lock,
       nominal parameters              tt parameters
=====  ==============================  ==============================
14     2156                            2929
15     2218                            2127
16     1626                            2258
17     1433                            1712
18     2049                            1599
19     3265                            1951
=====  ==============================  ==============================

The tt run also held lock through the 0 to 100 C ramp with no slip (``ramp_slips = 0``,
``ramp_lock_lost = 0``), started from cold in 9.03 us, and gave an estimated integrated jitter of
0.520 ps (an estimate from the noise budget's sources) and a tracking bandwidth of 0.81 MHz.
The logic bench (``signoff sim signoff/gullclock.toml logic``) passed all 13 cases with no
failed check.
