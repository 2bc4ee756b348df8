Divider window opened late
==========================

The first window gate opened the window on the ck fall. In the window run on
the schematic at tt, selb fell only 2 ps ahead of the fb rise at the fastest
code (170 ps ring period) and 36 ps ahead at a 262 ps period. Two causes were
found. The selb inverter (nfin=3) was driving about 5 fF of NAND_A and sel
inverter gates in gc_dco and took 20 ps, and the ck fall itself arrives about
28 ps after the mx fall because ck is mx through two inverters in gc_dco.

The selb inverter was made nfin=16, and the window was made to open on a copy of fb delayed
by four inverters, 35 to 60 ps after the fb fall, while still closing on the ck rise so that the
close follows the injected edge. The open now comes from fb_p, two gates after fb, and the close
is treated in div-window-close.rst.
