Divider carry at the fastest code
=================================

With ss transistors and passives at 0.8 (ss, 100 °C, 0.665 V) the ring's fastest code runs at
141.1 ps (7.09 GHz), as fast as at ff, because most of the ring's delay is RC while the counter
runs at ss speed. The div bench then counted 17 ck periods for N = 16 (div.count_errors 1).

Cause
-----

At N = 16 the terminal count is reached by the carry from 15 to 16, which passes all five
bits. Bit 0 rises 17.7 ps after the ck rise, each of bits 1 to 3 takes about 29 ps (its pre
node falls through a one-fin stack and its output rises through one fin into 10 to 13 fins of
gate), and bit 4 falls 12.7 ps later, 116.5 ps after the ck rise. The compare in the apw flop
pulls win_latch up through a five-high pmos stack that conducts only while ck is low, and the
24 ps left before the next ck rise were not enough. win_latch rose in the next low half, apw
one period late, and the count ran on to 17, which also holds bit 4.

Every other ratio ends on a count whose last change passes at most two bits. The slowest of
them is N = 14, whose match pulls up through six devices in series (those on n0, cnt1, cnt2,
cnt3, n4 and ck).

Fix
---

The stages on the carry are widened. In bits 1 to 3 the pre pull-down pair has 3 fins and the
output pull-up 4, and in bit 4 the output pull-down pair has 3. The restart pull-up on pre1
grows to 5 fins so that it still beats the wider evaluate stack. In the compare stack the
devices on n0, n1, n2 and n4 have 4 fins, because their gates are static and load no count
bit. The device on cnt4 has 4 fins, and those on cnt1 to cnt3 have 3 for the path of N = 14.
Bit 0 and the stack's ck device keep their sizes, so the load on ck is unchanged. The divider
grows from 413 to 456 fins, with no new device.

The stack keeps ck nearest win_latch. A data device in that place would leave the stack's
upper nodes charged while ck is high and share that charge onto win_latch when the device
turns on, and the second stage, which evaluates while ck is high, would take that for a match.
The other order was reasoned out and not simulated.

The div bench now prints the longest carry into bit 4 (carry_ui) and the least lead of the
win_latch rise over the ck rise that raises apw (compare_lead_ui), both from the count run and
in ring periods of the fastest code. The carry is traced back bit by bit to the ck rise that
started it, so it is measured whole even when it runs past the next ck rise.

Results
-------

All figures are from the schematic, from ``signoff sim signoff/gullclock.toml div --corner ss
--at rspread=0.8 --at cspread=0.8``. The former gc_div ran at commit 1a3a610 (run folder
build/runs/divcarry/before_ss_rc08) and the present one at commit 3c9d017 (after_ss_rc08). Both
ran again with ``--at cwire=0.3e-15``, which doubles the wire loads and slows the fastest code to
151.8 ps (before_ss_rc08_cw2, the former gc_div with the bench of 3c9d017, and
after_ss_rc08_cw2). The bench of 1a3a610 did not print the carry, so the former carry at the
crossing itself comes from a deck of the count run with N = 16 held from the start and the same
netlists (build/runs/divcarry/probe/base_rc08).

======================================  ===================  ===================
Figure at ss with passives at 0.8       Former gc_div        Present gc_div
======================================  ===================  ===================
count_errors                            1                    0
carry into bit 4                        116.5 ps (probe)     62.4 ps
compare_lead_ui                         none, apw late       0.379
fb to fb_div delay                      50.25 ps             50.25 ps
sel_margin_ui                           0.158                0.159
With wire loads doubled:
count_errors                            1                    0
fb_div_width_errors                     2                    0
carry into bit 4                        156.7 ps             77.0 ps
compare_lead_ui                         none, apw late       0.290
sel_margin_ui                           0.067                0.110
======================================  ===================  ===================

With doubled wire loads the former carry was longer than the period itself, and that run also
gave two fb_div width errors and a sel margin of 0.067 T, whose causes were not traced. Its
window run at band 13 placed its first window at 643 ps, against 3137 ps with the present
gc_div.

With the present gc_div the carry takes 0.44 of a period, and the compare leads the ck rise by
0.38 of a period (0.29 with doubled wire loads). In the probe decks with N held, N = 14 sets the least lead, with N = 16
within 1 ps of it.

With doubled wire loads the sel margin of the present gc_div (0.110 T) is below the 0.125 T
that div_sel_window asks at the sign-off wire load. The window logic was not changed here, and
the margin table with doubled wire loads is still open.
