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
