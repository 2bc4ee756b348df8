Temperature drift of the plain ring
===================================

With plain inverter stages and the band load on every ring node, the ring ran 7.5 % slower at
100 C than at 0 C at a fixed code (tt, lvt devices; rvt and slvt devices gave 6.4 % and 8.3 %).
The fine half-span must then be at least 2.4 times that, about 18 %, and a single ring node
cannot carry that much fine load without losing its swing.

Each heavy stage (NAND_C, inv1, inv2) now drives its node through a 2.25 kohm resistor, so a
temperature-free RC sets most of the stage delay. The drift at the band in use fell to 2.4 to
2.5 % at tt (1.6 % at ss, 2.9 % at ff), and the fine half-span needed fell to 4 to 7 %. The resistors spread with rspread,
which is in the same direction as the process corner, so the range still had to be set with the
slow and fast corners in view.
