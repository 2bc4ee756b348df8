Loss-of-lock rule
=================

gc_lock judges the bang-bang decisions in TRACK in whole windows of 64 reference cycles. A window
is lopsided when 48 or more of its 64 decisions are alike. Loss of lock is declared when four
windows in a row are lopsided the same way, or when fine or trim is at an end of its range. The
sequencer then turns injection off and goes back to BAND as a retry.

``locked`` is asserted in TRACK from the end of the first balanced window and stays high until
loss of lock, so a single lopsided window does not drop it.

=======================  =======  ========================================================
Constant (gc_lock)       Value    Meaning
=======================  =======  ========================================================
WINDOW                   64       decisions in a window, counted from the entry to the state
ALIKE                    48       like decisions that make a window lopsided
LOPSIDED_WINDOWS         4        lopsided windows in a row, all the same way, for a loss
RUN_LIMIT                16       longest run of like decisions that ACQ accepts
=======================  =======  ========================================================

A lopsided window the other way starts the count again at 1, and a balanced window clears it.
The windows start when the sequencer enters a state, so a loss is declared 256 to 320 cycles
after a fault, depending on where in a window it lands.

Why the rule changed
--------------------

The first rule, 48 alike in a sliding window of the last 64, fired in TRACK on a loop that was
only slewing within its window (model-lock-noise.rst). In TRACK each decision moves fine 1/8
LSB, about 0.027 ps of e_k, against about 0.9 ps rms of noise on e_k, so a slow drift of 0.3 to
0.5 ps holds 70 to 75 % of the decisions alike for a few hundred cycles. The sliding window
crossed 48 of 64 at 886 positions in 400 000 cycles of a quiet loop.

Choice of the numbers
---------------------

The model was run with the loss rule switched off and the decisions logged in TRACK, with the
typed-in nominal parameters (``tests/cases/model_nominal.params``) and the half-duty divider as a study (``fb_div_cycles=0``, not built in ``gc_div`` yet).
These are model figures.

============================================  ========  ===========  ==================
Run                                           Cycles    Lopsided     Longest run of
                                                        windows      lopsided windows
============================================  ========  ===========  ==================
N = 16, nominal noise                         400 000   14           1
N = 14, nominal noise                         300 000   7            1
N = 19, nominal noise                         300 000   34           1
N = 16, 0 to 100 °C ramp at 10 °C/ms          2 505 000 93           1
N = 16, 2048 reference steps of 0.1 ps        616 000   42           1
N = 16, ring thermal noise doubled            300 000   2            1
N = 16, noise of a development run of the     400 000   0            0
noise budget at tt
N = 16, ring flicker doubled (0.04 ps)        300 000   306          2
N = 16, ring flicker four times (0.08 ps)     300 000   1099         4
============================================  ========  ===========  ==================

With nominal noise a lopsided window never came twice in a row, and with twice the flicker
never three times. The nominal flicker (0.02 ps) is already about eight times the estimate of
a development run of the noise budget at tt (0.0026 ps, with 0.28 ps of ring thermal and
0.059 ps of reference jitter). Four windows in a row therefore leaves a margin of two
windows at twice the nominal flicker. With four times the flicker the 64-cycle mean of e_k
wanders by up to 3.7 ps, which the loop cannot follow, and the rule fires there.

A real loss keeps the decisions one-sided. A step of the ring period in lock, from a warm start
at N = 16 (model, nominal parameters, scenario ``warm`` with ``+ring_step=``), gave these
results.

======================  =============================================================
Step of e_k             Result
======================  =============================================================
+2, +4 and -4 ps        tracked, lock held
+6 to +31 ps            loss of lock 256 cycles after the step
-8 to -16 ps            loss of lock 256 cycles after the step
3 % of the period       loss of lock 280 cycles after the step (logic bench case
                        ``lock_loss_and_relock``)
======================  =============================================================

Steps up to about 4 ps of e_k (18 fine LSB, over twice the agreement bench's frequency step)
are tracked. A larger step keeps e_k more than the 3 ps period error limit away for over 200
cycles while fine catches up, and the rule calls that a loss. A code at an end is a loss at once,
because the loop can no longer move that way.

Verification
------------

tests/rtl/tb_ctrl.sv drives whole windows in TRACK with a fixed share of early decisions and
checks the following:

* three lopsided windows of 48 followed by a balanced one keep lock;
* three windows lopsided one way and three the other way keep lock;
* five windows of 47 alike keep lock;
* four windows of 48 late go back to BAND with injection off after the fourth, and not after the
  third;
* fine held at 4095 and trim held at 511 through the overrides go back to BAND with injection
  off.

The logic bench's case ``lock_loss_and_relock`` checks that ``locked`` falls within 320 cycles
(five windows) of a 3 % step of the ring period.
