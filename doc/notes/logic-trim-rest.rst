Realignment at rest without a second reversal
=============================================

In the settling run at tt, with the TSPC bang-bang detector, trim reversed once and then stayed
at one code for over 150 reference cycles. The aperture detector's decisions alternated, its
accumulator moved between -3 and +3 and never reached the wide gear's limit of 4, so trim never
stepped again. The plan's rule, narrow gear and settling only after two reversals, then never
fires. Without noise nothing breaks the balance, so the loop bench could never open its window.

gc_trim therefore counts 16 (4L) wide-gear cycles without a step, with the accumulator within
+-2 (L/2), as the change to the narrow gear. Settling then needs the usual 64 quiet cycles in
the narrow gear.

The first version of this count also required one reversal. In tests/rtl/tb_ctrl.sv, after a
loss of lock and a restart at N = 18, trim walked from 304 to 302 in two steps down and stopped
there. The decisions of the noiseless behavioural loop then alternated, so the accumulator moved
between 0 and -1, no reversal came, and TRIM timed out after 4096 cycles on every retry. A trim
that walked to its balance from one side, or started there, is as settled as one that reversed,
so the reversal is no longer required. A trim that is still walking steps every few cycles or
leans past L/2, so its rest count keeps restarting.

tests/rtl/tb_loopf_trim.sv covers the rest after one reversal, after a load with no step and
after one step with no reversal, the gear change after exactly 16 balanced cycles, settling 64
cycles later, and a vote run past L/2 that restarts the count.

A gear narrowed by rest alone is given back when trim then steps twice the same way before it
has first settled (logic-trim-end.rst). At TRIM's start the fine loop has not yet moved e_k, so
the aperture detector's decisions can balance for 16 cycles at a code that is not trim's
balance, and the narrow gear would then walk one code in 16 cycles.
