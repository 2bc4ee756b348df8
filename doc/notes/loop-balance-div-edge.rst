Balance found with gc_div's own fb_div edge
============================================

The trim codes of the loop bench start from the balance deck: gc_refbuf, gc_dly and gc_bbpd
on transistors, with fb_div moved until gc_bbpd's decision flips (``bbpd_flip``). fb_div used
to come from an ideal source with a straight 20 ps ramp. gc_div's output gate drives fb_div
with an edge of about 7 ps and its own source impedance, and gc_bbpd flips later on it.

The balance deck now copies gc_div's output stage from the block's netlist
(``div_output_stage``): every device whose drain or source lies on the path from gc_div's fb
input buffer through the fb_div flop to the fb_div gate, with the block's wire capacitors on
those nodes and its other gates on them as loads. apw and hold_n are tied high, so the window
is open and the clear is off, and fb_div_n starts high as the flop leaves it in the cycles
before the window. An ideal ramp drives only the stage's fb input, and the bisection moves it.
The flip is read from the measured fb_div and ref_inj crossings of the two runs that bracket
it, so it keeps its meaning (fb_div's lead on ref_inj at the flip) for every bench that reads
it.

At tt, trim 256 (schematic, ``build/runs/loop/study/balance``), fb_div crosses 43 ps after the
stage's fb input, as it follows fb on the free-running top level (42.7 ps), and the flip moved
from 46.59 ps with the ideal ramp to 47.17 ps with the stage, 0.58 ps later. Every trim code
that the loop bench computes comes from this flip.
