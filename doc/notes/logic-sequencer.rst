Logic top and start-up sequence
===============================

gc_ctrl is the logic of gullclock. It holds the start-up sequencer (gc_seq), the band search
(gc_band), the loop filter (gc_loopf), the realignment integrator (gc_trim), the lock detector
(gc_lock) and the registers (gc_regs, see logic-registers.rst). Everything runs on the rising
edge of lck, the inverted reference, except the band-search counter, which runs on fb_div. rst is
asynchronous and active high.

Ports
-----

===========  =====  ====  ===========================================================
Port         Bits   Dir   Function
===========  =====  ====  ===========================================================
lck          1      in    clock, rising 2 ns after the reference edge
rst          1      in    asynchronous reset, active high
bb_early     1      in    BBPD decision, 1 when the ring leads
apd_early    1      in    APD decision, 1 when the reference leads
fb_div       1      in    divider output from gc_mdll's pin fb_div (gc_div's
                          fb_count), counted by the band search
reg_write    1      in    register write strobe
reg_addr     4      in    register address
reg_wdata    16     in    register write data
reg_rdata    16     out   register read data, combinational
band         5      out   coarse band
fine         12     out   fine code
trim         9      out   delay line code
n            5      out   division ratio
inj_en       1      out   injection enable
state        3      out   sequencer state (codes in logic-registers.rst)
locked       1      out   TRACK, from the first balanced window until a loss
cal_fail     1      out   calibration failed
settled      1      out   trim settled
===========  =====  ====  ===========================================================

============  =======  ====================================================
Parameter     Default  Meaning
============  =======  ====================================================
BAND_PRESET   16       band at reset and reset value of register 0x4
FINE_PRESET   2048     fine at reset and reset value of register 0x5
TRIM_PRESET   256      trim at reset and reset value of register 0x6
N_PRESET      16       N at reset, must lie from 14 to 19
WARM_START    0        1 starts at INJECT from the presets after reset
============  =======  ====================================================

The instance names loop_filter (gc_loopf) and realignment (gc_trim) are fixed, because the loop
bench logs their internal signals by hierarchical name.

Cold start
----------

After reset the sequencer passes through RESET, BAND, ACQ, INJECT and TRIM to TRACK.

BAND searches band[4:0] bit by bit from the top, with fine held at 2048. Every trial is a count
of fb_div edges over 64 reference cycles. A higher band is slower, so a count above 64 keeps the
trial bit. After the fifth bit one more count is taken at the band chosen, so that bands 0 and
31 are counted as well. When the upper neighbour, which is always the last trial refused, lies
nearer 64, it is taken instead. The search then goes on to ACQ even when it ends at band 0 or 31.

A count window is 80 lck cycles: 4 for the band to settle, 64 with the gate open and 12 for the
count to stop. The counter runs on fb_div behind a two-flop synchroniser of the gate, so both
ends of the window move by the same two fb_div edges. Its value is brought into the lck domain
through two flops and read only after the 12 cycles, when the slowest fb_div has stopped it. The
search takes 6 windows (about 480 cycles, 1.9 µs).

ACQ runs the loop filter in PLL mode with the wide gains and counts continuously. When a count
is not 64, fine is also moved by COUNT_GAIN LSB (32 by default) for every edge it is off, because
a bang-bang detector alone pulls in little while the phase slips (logic-acq-pull-in.rst). ACQ
ends after two successive counts of exactly 64 with no run of more than 16 like decisions since
the count before them. If fine then lies below 1024 or above 3072, the band steps one toward the
middle of fine's range, fine returns to 2048 and ACQ starts again, at most twice.

INJECT lasts one cycle and sets inj_en at its end. The divider takes inj_en at the start of its
next count, so no window is cut. From INJECT on, the loop filter is in MDLL mode with the narrow
gain (1/8 LSB a decision), and the realignment integrator runs.

TRIM ends when gc_trim reports settled (logic-trim-dither.rst). TRACK then keeps both loops
running, the realignment at L = 16.

Time-outs and failures
----------------------

========  ==============================================  =========================
State     Condition                                       Action
========  ==============================================  =========================
BAND      fixed length of 6 counts                        ACQ
ACQ       4096 cycles                                     retry
ACQ       fine at an end for 256 cycles                   FAIL
INJECT    fixed length of 1 cycle                         TRIM
TRIM      4096 cycles                                     retry
TRIM      fine at an end                                  retry
TRIM      trim at an end for 256 cycles                   FAIL
TRACK     four lopsided windows in a row, the same way    retry
TRACK     fine or trim at an end                          retry
========  ==============================================  =========================

A retry turns injection off, reloads trim from register 0x6 and starts again at BAND. Three
retries are allowed, and the fourth sets FAIL. The count is cleared by a restart and after 4096
cycles in TRACK. In FAIL, injection is off, fine, trim and band keep their last values, and
cal_fail is high until a reset, a write of N or a restart through the CONTROL register.

The loss-of-lock rule (logic-loss-of-lock.rst) counts 64-cycle windows in which 48 or more
decisions are alike, and four in a row leaning the same way are a loss. It is judged in TRACK
only, because fine may still be pulling in while trim settles. Fine at an end ends TRIM at once.

Fine's end is judged on the integer part of the loop filter's integrator. In ACQ the phase slips
when the DCO cannot reach the reference, so the bang-bang decisions keep moving fine off the end
and CAL_FAIL usually comes from the fourth retry instead.

Warm start
----------

With WARM_START = 1, or a restart written with warm_start set, the sequencer loads band, fine
and trim from registers 0x4 to 0x6 and starts at INJECT, so that inj_en rises at the first lck
edge. Trim starts in its wide gear. The loop bench starts this way, with fb_div taken from
gc_mdll and the register port idle.

A warm start can end in a stalled ring or a false lock. When the reference edge comes long
before the ring's own Nth edge, gc_dco's mux passes the reference's level as the window opens,
so the ring is never restarted on the edge. On the schematic, with each reference edge 1 ns
ahead, the loop stayed in that mode at tt and ss, with cycles of 15 or 17 edges, and locked at
ff. A reference edge that meets the window's opening can instead stall the ring for a whole
reference cycle (loop-warm-start.rst). A cold start enters INJECT from ACQ, whose bang-bang
loop holds fb_div near ref_dly, but no transistor run starts cold.

Verification
------------

To run the logic testbenches and the lint check::

   make test-rtl test-reset lint

=================================  ===================================================
Run                                Result
=================================  ===================================================
tests/rtl/tb_loopf_trim.sv         61 passed, 0 failed
tests/rtl/tb_ctrl.sv               29 passed, 0 failed
tests/rtl/tb_reset.sv              reset_unknowns = 0
verilator --lint-only -Wall        no warnings on gc_ctrl
=================================  ===================================================

These runs used Icarus 13.0 and Verilator 5.046. tb_ctrl closes gc_ctrl around a simple
behavioural loop of its own (ring period linear in band and fine, fine LSB 90 ppm, band step
2.5 %, phase that slips without injection). It is not the model, and its cycle counts only show
that the sequence works. In it, a cold start at N = 16 spends 497 cycles in BAND, 408 in ACQ and
290 in TRIM. It also covers a refused N, a write of N, loss of lock after a 20 % frequency step
and recovery, a warm restart, the loss-of-lock rule on driven windows of decisions, fine and
trim held at an end in TRACK, searches that end at band 0 and at band 31, and a DCO too slow to
lock, which reaches CAL_FAIL after 18 369 cycles through the fourth retry.

tb_reset holds rst over two lck edges, then runs 3000 cycles with random decisions and a running
fb_div, and counts every output of a cold and a warm instance that is x or z at a clock edge.
