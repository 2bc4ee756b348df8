Bang-bang detector in ACQ
=========================

In ACQ the ring runs free and the bang-bang detector compares ``ref_dly`` with ``fb_div`` as a
phase-frequency detector would. ``gc_div`` holds ``fb_div`` high for one ring period after the
Nth fb rise, and ``gc_bbpd`` reports the ring early only when ``fb_div`` is high as ``ref_dly``
rises. While the phases beat, that is about one decision in N. The decisions are therefore
mostly late, the loop filter drives fine toward faster codes, and the ring runs away from the
reference unless band search has already left it within a few ps a reference cycle.

Result
------

The logic bench's cases with the typed-in nominal parameters, model, with the logic of commit
0565cb4 in ``rtl/``:

======================================== ===================== ==========================
Run                                      N = 16                N = 14, 15, 17, 18, 19
======================================== ===================== ==========================
``fb_div`` one ring period (as designed) lock after 1626       no lock in 50 000 cycles,
                                         cycles                CAL_FAIL after four
                                                               ACQ time-outs
``fb_div`` held for 7 ring periods       lock after 1626       lock after 1603 to 6565
(model study)                                                  cycles
======================================== ===================== ==========================

N = 16 locks as designed only because band 12 leaves the ring 6 ps a reference cycle fast
there, which the proportional path can hold. At N = 14 the search leaves band 19 and fine then
walks to 1155 before ACQ times out.

Fix
---

``fb_div`` must stay high for about half the divided period (N/2 ring periods), so the flop
reads early over half of every beat and the detector has a range of ±T_ref/2 in ACQ. In lock
the decision is still taken at the rising edge of ``fb_div``, so TRACK does not change. The
model can try a wider pulse with ``+fb_div_cycles=K`` (``--plusarg fb_div_cycles=K`` in
``model/run_model.py``). The logic of commit 0565cb4 already moves fine by the count error in
ACQ, and the runs above include that.
