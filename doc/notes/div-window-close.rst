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

Fix with an early tap in gc_dco
------------------------------

The close now comes from a node ahead of Rmx. gc_dco has an early clock tap on mxd (one
inverter of nfin=2, then one of nfin=6), brought out as the port ck_early. Its load on mxd is
about one gc_apd input, and the mux input copies (dmxa, dmxb) carry the same inverter, so the
two sides of NAND_C stay alike. gc_div delays ck_early by four inverters (ckw), which places
the close near the middle of fb's high half, and uses ckw in place of ck in the window gate
only. ck, the count, apw and gc_obuf stay as they were.

Moving the tap of ck itself from mx to mxd would need no new port, but it would move ck, apw
and the output clock about 50 ps earlier, and apw would then fall within 20 ps of the fb_div
flop's sampling edge.

With the close early enough, the open limited the margin at ss (sel rose 0.127 of a period
before the fb rise). The open path was made faster: the fb_p driver has 10 fins, the three-high
pull-up stack 24 fins a device, and the selb pull-down 32 fins.

Results
-------

All figures come from the schematic with estimated wire loads, from the window run of
benches/div.py (reference through gc_refbuf, N = 16, the code nearest 4.75 GHz), with
``signoff sim signoff/gullclock.toml div --corner C``. sel_margin_ui is the least over selb and
sel, and the row needs 0.125.

================================================ ========== ========== ==========
gc_div                                           tt         ss         ff
================================================ ========== ========== ==========
close from ck (before the tap)                   0.091      0.076      0.100
close from ck_early, open stack 18 fins          0.200      0.127      0.187
close from ck_early, open stack 24 fins (now)    0.214      0.141      0.193
================================================ ========== ========== ==========

In the present gc_div at ss, sel opens 0.155 of a period before the fb rise and closes 0.141
before the fb fall. At ff, selb falls 0.207 of a period after the fb fall, which is then the
nearest edge. The close follows the injected edge at mxd by construction, because ck_early is
taken from mxd. At ff selb rises about 11 ps before mx crosses mid-swing, by which time fb is
high and NAND_A holds mxd high, so the injected edge is not cut. The count run finds no count
error at any corner (count_errors 0).

The close now comes 0.20 to 0.32 of a period after the Nth fb rise (ff to ss), against about
0.39 before, so the apd bench closes its window at 0.20. Its probe run, whose reference is not
yet placed for the reference path's delay, keeps the former close.
