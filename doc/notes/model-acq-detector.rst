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

This divider is not built yet: ``gc_div`` still holds ``fb_div`` for one ring period, and the
model does the same by default, so the logic bench and ``n_unlocked`` show the fault.
``+fb_div_cycles=0`` (``--plusarg fb_div_cycles=0`` in ``model/run_model.py``) gives the
half-duty divider as a study, and ``+fb_div_cycles=K`` a fixed width of K periods.

With the half-duty divider (study), ``model/run_model.py`` and the typed-in nominal parameters
lock from cold at every N (model):

=====  ===============================
N      Reference cycles to lock
=====  ===============================
14     2156
15     2218
16     1626
17     1433
18     2049
19     3265
=====  ===============================
