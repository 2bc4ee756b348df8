Fine DAC steps at the major carries
===================================

With every switch sized for an on-resistance times capacitance near 1.5 ps, the fine DAC was
monotonic but its steps at the major carries were too large. At tt, band 3, the step from code
2047 to 2048 was 3.4 LSB (301 ppm, over the 200 ppm limit), and the step at bit 5 was almost
zero. The switch RC attenuates each capacitor, and rounding the fin count of the small switches
changed that attenuation from bit to bit. The switches are now sized for 0.5 ps, which brought
the carry errors at bits 5, 6, 9 and 11 to between +0.04 and +0.4 LSB at tt. Binary fin counts
with the capacitors adjusted for them were tried as well and were worse (+2.9 LSB at tt, 100 C).

The step at the 2048 carry still moves with cspread. At tt, 100 C, band 5 it is +0.6 LSB from
its nominal size at cspread 1, +2.6 LSB at 1.2 and -1.9 LSB (the frequency rises) at 0.8, and
the ss and ff corners move the same way. The off-state load of the large bits is mostly switch
capacitance, which does not follow cspread, while that of the small bits is mostly wire load,
which does. A fix is to hang an ideal capacitor on each large switch node so that its off-state
load follows cspread, at the cost of more fixed load on r2 and so a lower top frequency.
