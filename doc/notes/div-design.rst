Divider (gc_div)
================

gc_div counts ck rising edges modulo N, opens the injection window around the
Nth fb rising edge, arms the aperture detector and launches fb_div for the
bang-bang detector. It contains 116 transistors, which is over the 90 that
the closed-loop run budgets for it.

Ports
-----

======== ====== =====================================================
Port     Dir    Function
======== ====== =====================================================
ck       in     ring clock from gc_dco, counted on its rising edge
fb       in     last ring stage, one inverter (nfin=2) as its only load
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

fb enters through one inverter (pmos_lvt and nmos_lvt, nfin=2), which is the
load that the replica in gc_refbuf copies on ref_inj. That inverter drives a
second one (nfin=6) and nothing else. The window gate and the fb_div flop,
whose input load depends on their state, hang on the second stage (fb_p) and
a third (fb_nn), so fb sees the same load in every ring cycle.

The window is open while apw is high and the injection flop is set. It
opens when fb_p falls, two gates after the fb fall before the Nth fb rise.
It closes on the ck rise that the injected edge makes, so the close follows
the edge through the mux at every corner. selb is driven by a skewed
inverter whose pull-up is three times its pull-down, because the close has
the least margin. inj_en is taken into its flop when apw falls, which is the
start of a count, so a change of inj_en never cuts a window.

fb_div comes from a flop clocked by the fb rise (through fb_nn) with apw as
data. The flop holds the inverse of fb_div and an inverter drives the port,
because this flop type glitches only on an output that stays low. fb_div
rises 42.1 ps after the Nth fb rise at tt, 11.4 ps later than before fb was
buffered twice. The settled trim moves by the same delay.

Verification
------------

benches/div.py runs at each corner. It counts ck periods between successive
fb_div rises for N = 14 to 19 with the DCO at band 0, fine 0, skipping the
first divider cycle after each change of N and counting at least four
whole cycles per N. A wrong or missing count is an error. It then searches
band and then fine for the code nearest 4.75 GHz, the top of the range,
where the window has the least margin, and measures the window at N = 16.

In the window runs ref_inj comes from gc_refbuf, driven by a 200 ohm source
with 25 ps edges. A first run holds the reference low until 7.5 ns, so the
ring stops in its first window and then runs free. That run gives the ring
period, the time of the first Nth fb rise and the delay through gc_refbuf.
The second run places the reference edge on that Nth fb rise and repeats it
every 16 ring periods, so each window injects with e_k near zero. cmp_ref and
cmp_fb are loaded by a gc_apd input inverter each, and every logic input
(band, fine, n, inj_en) comes through the kit's BUFx2 cell. Every deck runs
with a 2 ps maximum step and is run again at 1 ps if ngspice stops on its
time step. The bench needs gc_refbuf in its cell list.

====================== ==========================================================
Figure                 Meaning
====================== ==========================================================
count_errors           wrong or missing divide counts (limit 0)
sel_margin_ui          least distance of a selb or sel edge from an fb edge, in
                       ring periods (target at least 0.125)
selb_margin_ui         the same for selb alone
sel_close_after_mx_ui  selb rise after the mx rise, in ring periods (must be
                       positive)
window_ring_period_ps  ring period in the window run
window_ek_ps           largest e_k of the windows, which shows that the
                       reference landed on the Nth edge
fb_rise_spread_ps      spread of fb's 20 to 80 % rise time over the cycles of
                       the window run, Nth edges included
fb_div_width_ps        fb_div pulse width
apw_lead_ps            apw rise ahead of the Nth fb rise
====================== ==========================================================

sel is taken inside gc_dco (xdco.sel). It lags selb by one inverter, so at
the close it is the edge nearer the fb fall and it sets sel_margin_ui.

Results
-------

The figures below come from the schematic, from the div bench at tt, ss and ff
(``signoff sim``, with gc_refbuf added to the bench's cells). gc_dco was the
revision with the mux copies, plate pull-downs and the new fine cells. The
window runs were made at band 7, fine 0 (4.875 GHz free-running) at tt and
band 1, fine 0 (4.838 GHz) at ss and band 21, fine 0 (4.752 GHz) at ff.

====================== ======== ======== ========
Figure                 tt       ss       ff
====================== ======== ======== ========
count_errors           0        0        0
sel_margin_ui          0.0904   0.0716   0.1004
selb_margin_ui         0.1246   0.1149   0.1290
sel_close_after_mx_ui  0.151    0.193    0.115
window_ring_period_ps  204.2    203.9    210.1
window_ek_ps           5.65     13.87    0.49
fb_rise_spread_ps      0.35     0.70     0.31
fb_div_width_ps        196.0    189.1    203.6
apw_lead_ps            119.1    109.0    128.4
====================== ======== ======== ========

The close sets both margins. sel falls 19 ps and selb 26 ps
before the fb fall at tt (15 and 24 ps at ss), against T/8 of 25.5 ps. At ss
e_k drifts to -14 ps in the later windows, because the ring period after the
first injection differs from the one measured in the alignment run, so those
windows hold a late reference. The bench took 11.8, 13.6 and 10.2 minutes at
tt, ss and ff with two ngspice processes on a fully loaded machine, which is
over the 10 minutes that it should take. The ss and ff corners and the reasons for
the close margin are given in div-window-close.rst.
