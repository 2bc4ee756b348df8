Ring oscillator (gc_dco)
========================

gc_dco is the five-stage ring of the MDLL with its injection mux, a 5-bit band and a 12-bit
fine DAC. It contains 50 transistors, 3 resistors and 22 switched capacitors.

Ports
-----

=============== ====== ================================================================
Port            Dir    Function
=============== ====== ================================================================
ref_inj         in     reference edge from gc_refbuf, pin A of NAND_B
selb            in     low while the injection window is open, from gc_div
band0..band4    in     band code, binary, a higher code is slower
fine0..fine11   in     fine code, binary, a higher code is slower
fb              out    last ring stage, to gc_div and gc_apd
ck              out    buffered copy of mx, to gc_div and gc_obuf
vdd, vss        supply
=============== ====== ================================================================

Circuit
-------

The ring is NAND_A, NAND_C and three inverters. NAND_A takes fb on pin A (the input whose nmos
is next to the output) and selb on pin B. NAND_B takes ref_inj on pin A and sel on pin B, where
sel is made from selb by an inverter inside the block, so selb always rises before sel falls.
NAND_C is two half-width NAND2 gates with their pins swapped, joined at mxd, so the fb path and
the ref_inj path through the mux are alike. The stages then run mxd, mx, inv1, r1, inv2, r2,
inv3, fb. ck is mx through two inverters (8/8 and 24/24 fins).

NAND_C, inv1 and inv2 each drive their node through a 2.25 kohm resistor. Because the
resistor has no temperature coefficient, it sets most of the stage delay, and the drift at a
fixed code is 1.6 to 2.9 % from 0 to 100 C where plain inverters gave 7.5 %. With these resistors
the loaded nodes mx and r2 swing only part of the supply (about 0.1 to 0.6 V at tt). inv1, inv3 and the
ck buffer restore full swing, so fb and ck are full-swing edges.

Every switched load is an ideal capacitor from mx or r2 to its own node, with an nmos switch
from that node to vss. The capacitor value includes the off-state load of the switch node (the
wire load and the switch capacitance), so closing the switch adds exactly the bit's weight. The
fin count of each switch follows its capacitor, so that on-resistance times capacitance is near
0.5 ps for every bit except the four smallest, which use one fin.

============ ======================================= ===============================
Code         Load per code                           Step at tt, 4 GHz band
============ ======================================= ===============================
band         2.1 fF on mx and 0.65 fF on r2          about 2.5 %
fine         6.5 aF on r2                            about 75 to 90 ppm
============ ======================================= ===============================

No switched load hangs on r1. With the window open at the operating point, r1 is high, and a
switch node under it would start below its settled level and creep for nanoseconds (see the
note on switch node settling).

Starting the ring
-----------------

A testbench must start the ring from the operating point with the window open (selb low and
ref_inj low) and then raise selb. The ring then starts with one edge in flight and every switch
node settled, so the period is within 40 ppm of its final value from the second fb period on.
A start from a closed ring, with every node near mid-supply, needs a kick and settles slowly.

Use a maximum time step of 1 ps. A larger step can stop ngspice with "Timestep too small", and
the frequency depends on the step (see the note on time-step failures). At 1 ps the frequency
is 0.025 % below that at 0.25 ps, so a search for the 4 GHz code must use the step of the run
that relies on it.

Loads and drive
---------------

========= ==============================================================================
Net       Load or drive
========= ==============================================================================
selb      NAND_A pin B (48 nmos and 24 pmos fins) and the sel inverter (8/8 fins)
ref_inj   NAND_B pin A (48 nmos and 24 pmos fins)
fb        driven by inv3 (24/24 fins) from r2, loaded by NAND_A pin A inside the block
ck        driven by a 24/24 inverter
========= ==============================================================================

The reference buffer must copy inv3 (24/24 fins) and load ref_inj as fb is loaded, so that the
two rise times match within 5 %. Because inv3 is driven from the slow, partly swinging r2 node,
its input edge must be slow as well. In the testbench, a 0 to 100 % ramp of 135 to 160 ps
through 200 ohm into a 24/24 inverter gave the same 20 to 80 % rise time as fb.

At the fastest code (band 0, fine 0) the ring runs at 6.75 GHz at ff and 0 C, so the divider
must count at that rate.

Testbench
---------

benches/dco.py runs at the corner and temperature that signoff gives it, and makes one extra run
at the other temperature end for the drift. You can run it with::

   signoff sim signoff/gullclock.toml dco --corner tt --at temp=0

Each frequency run starts the ring as described above and takes the mean period of fb after the
first rising edge. Every band is swept at fine 0 and 4095 with short runs. The band in use is
found by a binary search with fine at 2048, as the sequencer does it, and the 4 GHz code in that
band by a secant search on 3 ns runs. The window run opens one selb window from a quarter
period before to a quarter period after the ring's own fb edge near 1.2 ns. ref_inj comes from a
copy of inv3 with fb's loads, whose input edge is set so that ref_inj has fb's rise time within
1 %, and its edge is aligned with the ring's own edge.

=========================== =================================================================
Figure                      Meaning
=========================== =================================================================
fmin_ghz, fmax_ghz          band 31 at fine 4095 and band 0 at fine 0
overlap_min_pct             least overlap of adjacent bands, share of the narrower fine span
band_in_use                 band chosen by the binary search for 4 GHz
band_step_pct, drift_pct    B at the band in use, and D from 0 to 100 C at fine 2048
fine_halfspan_pct           least of the two fine half-spans about fine 2048
fine_halfspan_need_pct      max(B/2 + 1.2 D, 2.4 D), which the half-span must reach
fine_code_4ghz              fine code nearest 4 GHz in the band in use
fine_lsb_ppm                largest of the four steps from 2 codes below to 2 codes above it
fine_monotonic              1 when all four steps lower the frequency
fine_msb_step_ppm           step from fine 2047 to 2048, negative when it raises the frequency
fb_rise_ps, ref_inj_rise_ps 20 to 80 % rise times at the 4 GHz code
power_mw                    supply power of the block and its loads at the 4 GHz code
window_runts                mux pulses shorter than a fifth of a period after the start
window_edges_ok             1 when every ck period is within 25 % of the ring period
residue_ps                  ref_inj to mx delay less fb to mx delay, equal edges at both pins
residue_mismatch_ps         largest residue_ps change over 10 seeds of 10 mV device mismatch
=========================== =================================================================

Results
-------

All figures below come from the schematic. Each column is one run of benches/dco.py at that
corner and temperature, outside signoff, with signoff's header values and the cells gc_dco and
gc_refbuf. The wall times were taken with other simulations sharing the machine.

======================== ====== ======== ====== ======== ====== ========
Figure                   tt 0 C tt 100 C ss 0 C ss 100 C ff 0 C ff 100 C
======================== ====== ======== ====== ======== ====== ========
fmin (GHz)               2.467  2.424    1.846  1.842    3.340  3.254
fmax (GHz)               5.798  5.602    4.984  4.852    6.753  6.505
overlap min (%)          92.4   92.2     91.5   91.2     93.3   93.1
band in use              5      4        0      0        22     19
band step B (%)          2.46   2.58     4.19   4.12     1.14   1.22
drift D (%)              2.44   2.53     1.64   1.66     2.81   2.92
fine half-span (%)       11.10  10.90    12.49  12.05    8.58   8.59
half-span needed (%)     5.86   6.08     4.06   4.06     6.75   7.00
4 GHz fine code          2131   2123     1537   1359     1951   2073
largest local step (ppm) 90     73       371    125      59     46
locally monotonic        1      1        1      1        1      1
2047 to 2048 step (ppm)  99     116      342    359      -93    -88
fb rise (ps)             15.5   18.5     17.3   19.2     13.5   16.5
ref_inj rise (ps)        15.6   18.5     17.3   19.1     13.5   16.5
power (mW)               0.301  0.403    0.183  0.246    0.533  0.697
window runts             0      0        0      0        0      0
window edges ok          1      1        1      1        1      1
mux residue (ps)         -0.117 -0.129   -0.144 -0.163   -0.123 -0.116
bench wall time (s)      111    124      162    137      110    106
======================== ====== ======== ====== ======== ====== ========

Open items
----------

The steps at the major carries of the fine DAC follow cspread (see the note on fine DAC steps).
At ss the bit 9 and bit 11 carries step 3 to 4 times the local LSB (342 to 371 ppm, over the
200 ppm limit), and at ss, 0 C the 4 GHz code lies next to the bit 9 carry. At ff the 2047 to
2048 step raises the frequency by about 90 ppm, so the DAC is not monotonic there, although it is
monotonic around the 4 GHz code at every corner run. The proposed fix is an ideal capacitor on
each large switch node.

The top frequency at ss, 100 C is 4.85 GHz, 2 % above the 4.75 GHz limit. The ring draws 0.18 to
0.70 mW, well under the 1.5 mW budget. Nothing here was run on an extracted netlist, which
would be slower.
