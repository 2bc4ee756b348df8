Loss of lock on noise in TRACK
==============================

In TRACK each bang-bang decision moves fine by 1/8 LSB, about 0.027 ps of e_k, while the noise
on e_k from the budget's sources is about 0.9 ps rms. A slow disturbance of 0.3 to 0.5 ps
(ring flicker, a temperature ramp, a small reference frequency step) therefore holds 70 to 75 %
of the decisions alike for a few hundred cycles before fine has moved enough. ``gc_lock`` calls
48 of 64 like decisions a loss of lock, so the loop leaves TRACK with e_k well inside the
window. After a few losses the retries run out and the sequencer ends in CAL_FAIL.

Result
------

Cold start at N = 16 and then 100 000 cycles in lock, model, typed-in nominal parameters, with
``fb_div`` held for 7 ring periods (the study of the ACQ note) and the logic of commit 0565cb4:

======================================== ================ =============================
Noise                                    rms of e_k       Locks lost in 100 000 cycles
======================================== ================ =============================
budget (thermal 0.2, flicker 0.02,       0.94 ps          7, then CAL_FAIL
reference 0.2 ps)
the same without flicker                 0.86 ps          0
none                                     0.05 ps          0 (50 000 cycles)
======================================== ================ =============================

In the windows before the first loss, 45 to 48 of 64 decisions were early while the mean of
e_k stood 0.3 to 0.5 ps from the balance. Reference frequency steps of 0.25 ps a cycle also
trip the rule, so the bandwidth run steps by 0.1 ps.

The flicker value is typed in and is not the noise budget's figure. The result must be run
again with the model bench's own parameters.

Fix
---

gc_lock now counts 64-cycle windows with 48 or more like decisions and declares a loss only
after four of them in a row lean the same way, or when a code is at an end
(logic-loss-of-lock.rst, which gives the runs behind the numbers). ``locked`` stays high from
the first balanced window in TRACK until a loss.

With that rule and the half-duty divider as a study (not built in ``gc_div`` yet), the logic bench's cases hold lock for 2000 cycles
after every lock, and ``model/run_model.py`` with the typed-in nominal parameters holds lock
through the ramp, the 2^17-cycle edge log and the 2048 bandwidth steps (model-loop.rst).
