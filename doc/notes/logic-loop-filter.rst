Loop filter and realignment integrator
======================================

The two loops of gullclock are closed in logic clocked by lck, the inverted reference. Because
lck rises 2 ns after each reference edge, bb_early and apd_early are sampled half a reference
cycle after the edges that made them, and fine and trim change in the middle of the cycle, away
from the injected edge. Both modules use an asynchronous reset and update on the rising edge of
lck, and both hold every register while their enable input is low. gc_ctrl sets their modes
from the sequencer (logic-sequencer.rst).

Loop filter (gc_loopf)
----------------------

The filter keeps a 15-bit integrator whose upper 12 bits are the integer part of the fine code
and whose lower 3 bits are eighths of an LSB. Every lck edge takes one decision. When bb_early is
1 the ring leads, so the integrator moves up and the DCO slows down, because a higher fine code
means more load. In MDLL mode the integer part drives fine directly, so with the narrow integral
gain of 1 the code moves 1/8 LSB a decision. In PLL mode a proportional step of kp LSB is added
to the integer part in the direction of the current decision.

A reset or a load places the integrator at the middle of the preset's LSB (preset + 0.5). You
will therefore see the first code change after four like decisions in either direction, and
every eight after that.

=============  =====  ==============================================================
Port           Bits   Function
=============  =====  ==============================================================
lck            1      clock, rising edge 2 ns after the reference edge
rst            1      asynchronous reset to FINE_RESET (parameter, 2048 by default)
enable         1      0 holds the integrator and fine
bb_early       1      1 when the ring leads
mdll_mode      1      1 for MDLL mode (integral only), 0 for PLL mode
narrow_gear    1      1 selects kp_narrow and ki_narrow, 0 selects the wide gains
kp_wide        4      proportional gain in LSB, PLL mode only
ki_wide        6      integral gain in eighths of an LSB
kp_narrow      4      proportional gain in LSB, PLL mode only
ki_narrow      6      integral gain in eighths of an LSB
preset         12     code taken on load
load           1      synchronous load of preset, ahead of any decision
fine           12     fine code, registered
integrator     15     integrator with 3 fractional bits
fine_end       1      the integrator's integer part is at 0 or 4095
=============  =====  ==============================================================

The integrator saturates at 0 and at 4095.875, and fine saturates at 0 and 4095 in both modes.
fine_end is judged on the integrator rather than on fine, because in PLL mode the proportional
step moves fine off an end on every early decision.

Realignment integrator (gc_trim)
--------------------------------

The realignment integrator decimates the APD's decisions. Each lck edge adds -1 to a signed
accumulator when apd_early is 1 (the reference leads the ring edge at the mux) and +1 otherwise.
When the accumulator reaches -L, trim steps down by one, which takes delay out of the BBPD's
reference path. When it reaches +L, trim steps up. The accumulator is cleared on every step.

A step opposite to the previous step is a reversal. L is 4 (wide gear) until two reversals have
been counted, or until 16 balanced cycles without a step (logic-trim-rest.rst), and 16 (narrow
gear) after that. In the narrow gear a count of quiet cycles runs, and settled is asserted when it
reaches 64 (4L). The count restarts when the accumulator moves more than 8 (L/2) past its
reference in the direction of the last step, or when trim steps twice the same way, so that a
trim dithering between two codes still settles (logic-trim-dither.rst).

===========  =====  ==========================================================
Port         Bits   Function
===========  =====  ==========================================================
lck          1      clock
rst          1      asynchronous reset to TRIM_RESET (parameter, 256 by default)
enable       1      0 holds trim, the accumulator and the counts
apd_early    1      1 when ref_inj leads fb at the mux
preset       9      code taken on load
load         1      synchronous load of preset, which also restarts the gears
trim         9      delay line code, registered
accumulator  6      signed decision count since the last step
reversals    4      reversal count, saturating at 15
narrow_gear  1      1 when L is 16
settled      1      trim settled
trim_end     1      trim is at 0 or 511
===========  =====  ==========================================================

trim saturates at 0 and 511. A step that would pass an end still clears the accumulator and
still counts for the reversal rule.

Note that settling takes at least 64 lck cycles after the second reversal, so a run must allow
that much time after the wide gear ends before trim can report settled.

Verification
------------

To run the module testbench, compile it with Icarus and run it::

   mkdir -p build/rtl
   iverilog -g2012 -Wall -o build/rtl/tb_loopf_trim.vvp tests/rtl/tb_loopf_trim.sv rtl/gc_loopf.sv rtl/gc_trim.sv
   vvp -n build/rtl/tb_loopf_trim.vvp

``make test-rtl`` does the same and also runs the sequence testbench of gc_ctrl.

The testbench prints a line for each group of checks and ends with "N passed, N failed". It exits
through $fatal when any check fails.

========================================  ==========================================
Run                                       Result
========================================  ==========================================
tb_loopf_trim, Icarus 13.0                61 passed, 0 failed
Verilator 5.046 lint, -Wall               no warnings on gc_ctrl and the modules below
                                          it (PINCONNECTEMPTY turned off)
========================================  ==========================================

The testbench covers the direction of both loops, the 1/8 LSB step and its half-LSB start, the
wide and PLL gains, the gear change at the second reversal and at rest, the settled rule on dithering
decisions, the reversal count limit, saturation at all four code ends, the enable inputs, and
reset with no unknown output. The planted fault tests/faults/trim_sign.patch reverses the
realignment sign and makes 22 of the 61 checks fail.
