Aperture decision in the settling run
=====================================

gc_apd now compares the mux's own gate outputs (cmp_ref and cmp_fb), which the behavioural
ring of the settling run does not have. The settling run therefore takes the detector's
decision from the ring model: the reference is early when e_k lies above the flip that gc_apd
shows when the injection fit's own cmp_ref, cmp_fb and apw are replayed into it
(apd_flip_ps, held within 0.5 ps by the own row loop_apd_flip).

Cause
-----

The first form of the model compared the Nth edge with the start of its own cycle, so e_k
read as N ring periods, about 4 ns, and the detector called the reference early in every
cycle. In the first settling run at tt trim walked down a code every four cycles from 222, fine
followed it through the bang-bang loop, and the run had passed trim 166 when it was stopped.

Fix
---

Each ring cycle is given the time of the injection that its Nth edge meets: the next
reference edge plus the reference path's delay for an injected cycle, and the first
injection for the free cycle at the start. e_k is the Nth edge's time less that injection,
as the bench's own ring_errors computes it. With the fix the settling run at tt settled at
cycle 231 with trim at 326.75 and e_k within 0.02 ps in its window (loop bench, tt, schematic
with the behavioural ring, run before the CI run that the datasheet gives).
