Trim at an end of the delay line
================================

When the realignment loop cannot balance the aperture detector inside the delay line's range,
trim walks to code 0 or 511 and rests there. After 256 cycles at an end in TRIM, gc_seq sets
CAL_FAIL, which turns injection off and holds band, fine and trim. This is the path that a
start would take if the detector saw no edge in TRIM, as it did before TRIM was moved after
INJECT.

Testbench cases
---------------

The logic bench runs this path in two cases, ``trim_end_0`` and ``trim_end_511``. Each starts
from cold with the model's reference path made longer or shorter (``+ref_path_shift_ps``), so
that trim's balance lies 10 ps beyond the end named in the case. With the typed-in nominal
parameters the balance would be at 21.21 ps of the line's 54.41 ps (code 199), so the shifts
are +31.21 ps and -43.20 ps.

A case passes only when all of the following hold:

* the sequencer reaches TRIM and leaves it for CAL_FAIL, with no return to BAND on the way
* trim rests at the named end for exactly 256 cycles before CAL_FAIL
* for the hold time after that (2000 cycles), the state stays CAL_FAIL with cal_fail high,
  inj_en and locked low, no injection in the model, and band, fine and trim unchanged
* the status register reports cal_fail, with inj_en clear and no retries

Result
------

Run build/runs/model/logic1, model with the typed-in parameters: both cases reach TRIM after 823
cycles, and CAL_FAIL follows 1342 cycles later at code 0 and 1286 cycles later at code 511,
each after 256 cycles at the end, with no failed check.

The case was also run with no shift (trim balances at 199 and the loop locks) and with the
wrong end named (build/runs/model/dev). Both gave failed checks (7 and 2), so the case can
fail.

With the measured carry
-----------------------

The typed-in parameters of the logic bench (``tests/cases/model_nominal.params``) now carry
-0.358 of the ring's phase across an injection, the model bench's tt figure, where they
restarted the ring whole before. With that carry ``trim_end_0`` fails (run
build/runs/model/logic3, model, 4 failed checks), and every other case still passes.

At TRIM's start the fine loop has not yet moved e_k, so the aperture detector's decisions
balance. Trim steps from 256 to 257 and then sees 16 balanced wide-gear cycles, which gc_trim's
rest rule (logic-trim-rest.rst) takes as settled, so it changes to the narrow gear. As the fine
loop then pulls e_k out to about 28 ps, trim walks down one code in 16 cycles. From 256 that
takes 4096 cycles, exactly TRIM's time-out, so every attempt times out with trim near the end
(11 on the first) and the sequencer goes back to BAND. CAL_FAIL comes only with the fourth
time-out, 19 635 cycles after TRIM was first entered, with trim at 2 and the end rule never
used. Without the carry the same start reversed a few times before the rest count reached 16
and trim walked in the wide gear, one code in about 4 cycles.

``trim_end_511`` passes with the carry (CAL_FAIL 1300 cycles after TRIM), because there the
decisions do not balance for 16 cycles at the start.

The cause is the same as the slow, bimodal cold start that the model shows at ss and ff: the
rest rule narrows the gear before trim has moved.

Fix
---

gc_trim now gives the wide gear back when a gear that was narrowed by rest alone (fewer than two
reversals) sees trim step twice the same way before trim has first settled. A trim that is
still walking then walks one code in about 4 cycles again, and its rest count starts anew. Once
trim has settled, the rule no longer applies, so realignment in TRACK stays at L = 16.
tests/rtl/tb_loopf_trim.sv checks the gear after the first and second narrow steps and the
wide-gear step after them.

With the fix both cases pass (run build/runs/integ/logic_trim, model, 15 cases and no failed
check): CAL_FAIL comes 1370 cycles after TRIM at code 0 and 1300 cycles after TRIM at code 511,
each after 256 cycles at the end. The cold start at N = 16 locks after 1735 cycles (2101
before the fix with the carry), N = 14 after 1979 and N = 19 after 2935. The lock
times of the other cases moved with the carry, before the fix, as follows (reference cycles, model, runs
build/runs/model/logic1 without and logic3 with the carry):

==================== ============= =============
Case                 Carry 0       Carry -0.358
==================== ============= =============
cold_start_n16       1626          2101
lock_n14             2156          2706
lock_n15             2218          2636
lock_n17             1433          1469
lock_n18             2049          1941
lock_n19             3265          3455
band_search_end_0    1191          1250
band_search_end_31   2132          2631
acq_3pct_error       2158          2963
lock_loss_and_relock 1886          2805
n_write_restarts     2049          2659
==================== ============= =============
