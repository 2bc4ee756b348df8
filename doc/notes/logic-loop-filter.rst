Loop filter and realignment integrator
======================================

The two loops of gullclock are closed in logic clocked by lck, the inverted reference. Because
lck rises 2 ns after each reference edge, bb_early and apd_early are sampled half a reference
cycle after the edges that made them, and fine and trim change in the middle of the cycle, away
from the injected edge. Both modules use an asynchronous reset and update on the rising edge of
lck. gc_ctrl holds them together in TRACK for the closed-loop bench.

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
fine_end       1      fine is at 0 or 4095
=============  =====  ==============================================================

The integrator saturates at 0 and at 4095.875, and fine saturates at 0 and 4095 in both modes.
fine_end is asserted whenever fine rests at either end. It is meant for the loss-of-lock
detector.

Realignment integrator (gc_trim)
--------------------------------

The realignment integrator decimates the APD's decisions. Each lck edge adds -1 to a signed
accumulator when apd_early is 1 (the reference leads the ring edge at the mux) and +1 otherwise.
When the accumulator reaches -L, trim steps down by one, which takes delay out of the BBPD's
reference path. When it reaches +L, trim steps up. The accumulator is cleared on every step.

A step opposite to the previous step is a reversal. L is 4 (wide gear) until two reversals have
been counted and 16 (narrow gear) after that. trim is settled once two reversals are in and the
accumulator has stayed within ±8 (L/2) for 64 (4L) consecutive cycles. settled is asserted in
the 64th such cycle and drops in the first cycle that the accumulator leaves ±8.

===========  =====  ==========================================================
Port         Bits   Function
===========  =====  ==========================================================
lck          1      clock
rst          1      asynchronous reset to TRIM_RESET (parameter, 256 by default)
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

Logic top (gc_ctrl)
-------------------

gc_ctrl contains only what the closed-loop bench needs. Reset loads band, fine and trim from the
parameters BAND_PRESET, FINE_PRESET and TRIM_PRESET and holds inj_en low. At the first lck edge
after reset, inj_en goes high and the logic runs in TRACK: the loop filter in MDLL mode with the
narrow gear and the realignment integrator starting from its wide gear. band is held at its
preset and n follows the n_select input.

=========  =====  ==================================================
Port       Bits   Function
=========  =====  ==================================================
lck        1      clock
rst        1      asynchronous reset
bb_early   1      BBPD decision
apd_early  1      APD decision
n_select   5      division ratio for the divider
band       5      coarse band, held at BAND_PRESET
fine       12     fine code from gc_loopf
trim       9      trim code from gc_trim
n          5      division ratio
inj_en     1      injection enable, high from the first lck edge
settled    1      trim settled
=========  =====  ==================================================

The gains in gc_ctrl are kp 8 LSB and ki 8 eighths in the wide gear, and kp 2 LSB and ki 1
eighth in the narrow gear. Only the narrow integral gain acts in TRACK.

Verification
------------

To run the module testbench, compile it with Icarus and run it::

   mkdir -p build/rtl
   iverilog -g2012 -o build/rtl/tb_loopf_trim.vvp tests/rtl/tb_loopf_trim.sv rtl/gc_loopf.sv rtl/gc_trim.sv
   vvp -n build/rtl/tb_loopf_trim.vvp

The testbench prints a line for each group of checks and ends with "N passed, N failed". It exits
through $fatal when any check fails.

========================================  ==========================================
Run                                       Result
========================================  ==========================================
tb_loopf_trim, Icarus 13.0                45 passed, 0 failed
Verilator 5.046 lint, -Wall               no warnings on gc_ctrl, gc_loopf, gc_trim
                                          (PINCONNECTEMPTY turned off)
========================================  ==========================================

The testbench covers the direction of both loops, the 1/8 LSB step and its half-LSB start, the
wide and PLL gains, the gear change at the second reversal, the settled rule at exactly ±8 and 64
cycles, the reversal count limit, saturation at all four code ends, and reset with no unknown
output. Each of these checks was also run against copies of the modules with one planted fault
(sign of either loop, half-LSB start, gear threshold, settled bound and count, saturation,
proportional gain, gear select, step threshold), and every copy failed at least one check.
