Divider (gc_div)
================

gc_div counts ck rising edges modulo N, opens the injection window around the
Nth fb rising edge, arms the aperture detector and launches fb_div for the
bang-bang detector. It contains 118 transistors, which is over the 90 that
the closed-loop run budgets for it.

Ports
-----

======== ====== =====================================================
Port     Dir    Function
======== ====== =====================================================
ck       in     ring clock from gc_dco, counted on its rising edge
fb       in     last ring stage, one inverter (nfin=2) as first load
n0..n4   in     divide ratio N, binary, 14 to 19
inj_en   in     injection enable from the logic
selb     out    low while the injection window is open
apw      out    high for the ring period that holds the Nth fb rise
fb_div   out    rises just after the Nth fb rise, one ring period wide
======== ====== =====================================================

Operation
---------

The count is a five-bit ripple counter of TSPC toggle flops. Bit 0 toggles on
every ck rise and each higher bit on the rise of the output below it. The
apw flop samples the terminal count on ck. While apw is high, every bit is
forced to a count of 2. Each forced node is pulled to the level that its own
stage would drive, so a clock edge during the force is absorbed, and no
clock edge reaches a counter bit when the force is released.

The terminal count fires when every bit that is set in N is also set in the
count. Counting up from 2, the first such count is N itself. The compare is
merged into the first stage of the apw flop and uses n2 as the inverse of n4,
which is true for every legal N (n3 is not used). You must not program N
outside 14 to 19, because the divider then counts to a different ratio.
After power-up or a change of N the divider reaches its ratio within 32
cycles of ck.

The window is open while apw is high and the injection flop is set. It
opens when a copy of fb, delayed by four inverters, goes low, which is 35 to
60 ps after the fb fall before the Nth fb rise. It closes on the ck rise that
the injected edge makes, so the close follows the edge through the mux at
every corner. inj_en is taken into its flop when apw falls,
which is the start of a count, so a change of inj_en never cuts a
window. fb_div comes from a flop clocked by the fb rise with apw as data.
The flop holds the inverse of fb_div and an inverter drives the port,
because this flop type glitches only on an output that stays low.

Verification
------------

benches/div.py runs at each corner. It counts ck periods between successive
fb_div rises for N = 14 to 19 with the DCO at band 0, fine 0, skipping the
first divider cycle after each change of N and counting at least four
whole cycles per N. A wrong or missing count is an error. It then searches
band and then fine for the code nearest 4.75 GHz, the top of the range,
where the window has the least margin, ties ref_inj to fb with inj_en high and measures
the window at N = 16. Every deck runs with a 2 ps maximum step and is run
again at 1 ps if ngspice stops on its time step.

====================== ==========================================================
Figure                 Meaning
====================== ==========================================================
count_errors           wrong or missing divide counts (limit 0)
sel_margin_ui          least distance of a selb edge from an fb edge, in ring
                       periods (target at least 0.125)
sel_close_after_mx_ui  selb rise after the mx rise, in ring periods (must be
                       positive)
window_ring_period_ps  ring period in the window run
fb_div_width_ps        fb_div pulse width
apw_lead_ps            apw rise ahead of the Nth fb rise
====================== ==========================================================

Results
-------

The figures below come from the schematic, from benches/div.py at tt with
the gc_dco.sp and gc_div.sp of this tree. The script was run with the
signoff header outside ``signoff sim``, because two of its decks fall back
to a 1 ps step and the run then takes longer than the three minutes that the
configuration allows.

====================== ========
Figure                 tt
====================== ========
count_errors           0
sel_margin_ui          0.1246
sel_close_after_mx_ui  0.150
window_ring_period_ps  216.1
fb_div_width_ps        209.3
apw_lead_ps            131.1
====================== ========

The window run was made at band 5, fine 128 (4.79 GHz free-running). The
open edge lies 0.234 of a period before the fb rise and 0.275 after the fb
fall. The close lies 32.4 ps after the mx rise and 26.9 ps before the fb
fall, just under T/8, so sel_margin_ui misses its target by 0.0004. The
fastest code runs at a 174.2 ps period and every flop still toggles there.

The ss and ff corners have not been run with this gc_dco.sp. With an earlier
revision of it, the counts were right at both corners, and at ss the window
close fell 24.9 ps before the fb fall, which is under T/8 of the 215.8 ps
period (sel_margin_ui 0.115). The close there is set mostly by the ck rise,
which comes about 30 ps after the mx rise.
