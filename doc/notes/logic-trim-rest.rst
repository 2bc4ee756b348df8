Realignment at rest after one reversal
======================================

In the settling run at tt, with the TSPC bang-bang detector, trim reversed once and then stayed
at one code for over 150 reference cycles. The aperture detector's decisions alternated, its
accumulator moved between -3 and +3 and never reached the wide gear's limit of 4, so trim never
stepped again. The plan's rule, narrow gear and settling only after two reversals, then never
fires. Without noise nothing breaks the balance, so the loop bench could never open its window.

gc_trim now also counts 16 (4L) wide-gear cycles without a step, with the accumulator within
+-2 (L/2) and at least one reversal, as the change to the narrow gear. Settling then needs the
usual 64 quiet cycles in the narrow gear. tests/rtl/tb_loopf_trim.sv covers the rest, the gear
change after 16 balanced cycles, settling 64 cycles later, and a vote run past L/2 that
restarts the count.
