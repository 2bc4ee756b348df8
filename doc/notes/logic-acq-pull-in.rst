Acquisition from an end band
============================

In tests/rtl/tb_ctrl.sv, a DCO that needs band 0 with fine near 1200 stayed in ACQ with fine at
2000 for over 10 000 cycles, and likewise for band 31 with fine near 3000. With the first wide
gains (kp 8 LSB, ki 8 eighths) a cold start whose band lay close to the reference also took 3567
cycles in ACQ on a plant with a fine LSB of 20 ppm.

Cause
-----

In PLL mode the bang-bang detector's decisions are balanced over each cycle slip, so a
frequency error of a few percent gives almost no net pull on the integrator. Only the
proportional step makes the slip slightly lopsided. Fine at mid code after an end band can be
7 % away from the reference, where the phase slips every few cycles.

With the proportional gain small against the integral gain, a large phase error at the start of
ACQ also rings for many hundreds of cycles, and every swing has runs of more than 16 like
decisions, which ACQ's exit rule refuses.

Fix
---

ACQ now uses its own counts. For every fb_div edge that a 64-cycle count is off 64, fine is
moved by COUNT_GAIN LSB (register 0x7, 32 by default) toward the reference. One edge in 64 is
1.6 % of f, which is 174 LSB at the tt LSB of 90 ppm and 42 LSB at the ss LSB of 371 ppm (dco
bench figures in the datasheet), so a gain of 32 never overshoots a count at any corner. Once the count reads 64 the bang-bang loop
finishes the pull-in, and the exit rule is unchanged.

The wide proportional gain is now 15 LSB, the largest the 4-bit field holds, with ki_wide at
8 eighths.

In tb_ctrl, the band-0 and band-31 cases now lock (fine 1201 and 3000), and the cold start at
N = 16 leaves ACQ after 408 cycles. These figures are from the testbench's behavioural loop, not
from the model or the schematic.
