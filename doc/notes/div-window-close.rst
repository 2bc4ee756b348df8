Divider window close
====================

The injection window must close while fb and ref_inj are both high, after the injected edge
has left NAND_C and at least T/8 before the fb fall. gc_div closes it on the ck rise that the
injected edge makes, so the close follows that edge at every corner. The row div_sel_window
holds every window edge at least 0.125 of a ring period from both fb edges.

Cause
-----

ck is taken from mx, behind Rmx. mx rises slowly through Rmx and its load, so its mid-swing
crossing comes about 37 ps after NAND_C's own output (mxd), and ck follows mx through two more
inverters. The table gives the edges of the former gc_div with the mux copies in gc_dco, in the
window run at tt (212.5 ps ring period, ref_inj on the Nth fb rise).

============================== ==============
Edge                           After ref_inj
============================== ==============
mxd rise (NAND_C output)       about 10 ps
mx rise                        48 ps
ck rise                        70 ps
selb rise                      83 ps
sel fall (inside gc_dco)       92 ps
fb fall                        106 ps
============================== ==============

The fb fall comes about 59 ps after the mx rise, and T/8 is 27 ps, so the whole close from mx to
sel must take less than 32 ps. ck alone takes 22 ps of it, and the sel inverter in gc_dco
another 7 to 9 ps, which leaves almost nothing for gc_div. The earlier figure of 0.1246 at tt
was taken on selb only. sel falls one inverter after selb and is the edge that blocks NAND_B,
so the bench now holds both selb and sel to the margin. With the mux copies in gc_dco, selb
also drives NAND_B2 and a larger sel inverter, which doubled its load.

Fix inside gc_div
-----------------

The selb driver is now skewed (pull-up 48 fins, pull-down 16), the stacked close pair has 16
fins, and the ck pull-up of the window gate is a minimum-size holder, so ck carries less load.
The open comes from fb_p, two gates after fb, and sits near the middle of fb's low half. A
buffer in front of the counter, which took load off ck, moved the ck rise by only 0.2 ps and
was dropped. These steps brought the selb close from 35 to 30 ps after the mx rise at tt. They
cannot bring sel clear of the fb fall, because ck and the sel inverter alone use nearly all of
the time.

Fix that needs gc_dco
---------------------

The close must come from a node ahead of Rmx. A trial was made with a tap on mxd in a copy of
gc_dco: one inverter of pmos_lvt and nmos_lvt nfin=2 on mxd, then one of nfin=6, brought out as
a port (ck_early). Its load on mxd is one nfin=2 inverter, about as much as a gc_apd input.
gc_div took ck_early as an extra input, delayed it by four inverters to centre the close in
fb's high half, and used it in place of ck in the window gate only. ck, the count, apw and
gc_obuf stay as they are. The open devices were also made stronger (stack 18 fins, pull-down
24 fins, fb_p driver 8 fins), which helps only when the close is early enough. Moving the tap
of ck itself from mx to mxd would need no new port, but it would move ck, apw and the output
clock about 50 ps earlier, and apw would then fall within 20 ps of the fb_div flop's sampling
edge.

Results
-------

All figures come from the schematic with estimated wire loads, from the window runs of
benches/div.py (reference through gc_refbuf, N = 16, the code nearest 4.75 GHz).

The first two rows use gc_div as committed, the last row the trial with ck_early. The figures
were taken with the gc_dco that first carried the mux copies (Rmx 2150 ohm). sel_margin_ui is
the least over selb and sel, selb_margin_ui over selb alone, and the row needs 0.125.

=========================== ========== ========== ==========
Figure                      tt         ss         ff
=========================== ========== ========== ==========
sel_margin_ui, ck close     0.094      0.083      not run
selb_margin_ui, ck close    0.127      0.125      not run
sel_margin_ui, ck_early     0.206      0.144      0.182
=========================== ========== ========== ==========

In the ck_early trial at ss the open and the close sit 30 and 34 ps from the nearest fb edge
(T/8 is 26 ps). count_errors was 0 at tt and ss with the committed gc_div. Until gc_dco has
an early tap, div_sel_window stays open.
