Ring oscillator (gc_dco)
========================

gc_dco is the five-stage ring of the MDLL with its injection mux, a 5-bit band and a 12-bit
fine DAC. It contains 143 transistors, the ring's series resistors, 10 band capacitors and 13
fine cells.

Ports
-----

=============== ====== ================================================================
Port            Dir    Function
=============== ====== ================================================================
ref_inj         in     reference edge from gc_refbuf, pin A of NAND_B
selb            in     low while the injection window is open, from gc_div
band0..band4    in     band code, binary, a higher code is slower
fine0..fine11   in     fine code, binary, a higher code is slower
fb              out    last ring stage, to gc_div
ck              out    buffered copy of mx, to gc_div and gc_obuf
cmp_ref         out    NAND_B output, reference input of gc_apd
cmp_fb          out    NAND_A2 output, ring input of gc_apd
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

Two copies of the mux gates keep fb and ref_inj alike in every cycle. NAND_A2 takes fb and sel,
NAND_B2 takes ref_inj and selb, so each line always drives one enabled and one blocked gate.
cmp_fb (NAND_A2) and cmp_ref (NAND_B) feed the aperture detector. The four NAND outputs carry
the same load (see the note on the mux copies).

NAND_C drives mx through 2.15 kohm, inv1 drives r1 through 2.15 kohm and inv2 drives r2 through
2.25 kohm. Because the resistors have no temperature coefficient, they set most of the stage
delay, and the drift at a fixed code is 2 to 3 % from 0 to 100 C where plain inverters gave
7.5 %. The loaded nodes mx and r2 swing only part of the supply (about 0.1 to 0.6 V at tt).
inv1, inv3 and the ck buffer restore full swing, so fb and ck are full-swing edges.

The band is a binary switched capacitor on mx and r2, each capacitor with an nmos switch from
its plate to vss. The fine DAC is on r2 and is built from cells with identical plates (see the
note on the fine DAC weights). Bits 0 to 9 are binary, and fine10 and fine11 are decoded into
three thermometer lines of four unit cells each. Every plate, band or fine, has a pull-down
resistor to vss with a time constant near 0.5 ns (see the note on floating plates).

============ ======================================= ===============================
Code         Load per code                           Step at the 4 GHz code
============ ======================================= ===============================
band         2.1 fF on mx and 0.65 fF on r2          2 to 4 %
fine         6.5 aF on r2 (tt)                       see Results
============ ======================================= ===============================

No switched load hangs on r1. With the window open at the operating point, r1 is high, and a
plate under it would start far below its settled level.

Starting the ring
-----------------

A testbench starts the ring from the operating point with the window open (selb low and
ref_inj low) and then raises selb. mx and r2 sit low there, below their running average, so
every plate starts off its settled level. The period starts 2 to 4 % long and settles with the
plates' 0.5 ns time constant, within 25 ppm by 5 ns. A run that needs an absolute frequency
to better than 0.1 % must skip the first 3 ns. Steps between codes see the same start and are
not moved by it.

Use a maximum time step of 1 ps. A larger step can stop ngspice with "Timestep too small", and
the frequency depends on the step (see the note on time-step failures). At 1 ps the frequency
is 0.025 % below that at 0.25 ps, so a search for the 4 GHz code must use the step of the run
that relies on it.

Loads and drive
---------------

========= ==============================================================================
Net       Load or drive
========= ==============================================================================
selb      NAND_A and NAND_B2 pin B (48 nmos and 24 pmos fins each), sel inverter (16/16 fins)
ref_inj   NAND_B and NAND_B2 pin A (48 nmos and 24 pmos fins each)
fb        driven by inv3 (24/24 fins) from r2, loaded by NAND_A and NAND_A2 pin A inside
ck        driven by a 24/24 inverter
cmp_ref   one gc_apd input inverter (2/2 fins) and a local wire
cmp_fb    one gc_apd input inverter (2/2 fins) and a local wire
fine      bits 0 to 9 one inverter scaled to the line (1/1 fins, 2/2 for bit 9), fine10 a
          NOR2 and a NAND2 input (24 fins), fine11 three gate inputs (32 fins)
========= ==============================================================================

The reference buffer must copy inv3 (24/24 fins) and load ref_inj as fb is loaded outside the
block (the divider input), so that the two rise times match within 5 %. Because inv3 is driven
from the slow, partly swinging r2 node, its input edge must be slow as well. In the testbench,
a 0 to 100 % ramp of 150 to 160 ps through 200 ohm into a 24/24 inverter gave the same 20 to
80 % rise time as fb at tt. At ss, 100 C a 200 ps ramp was still too fast (ref_inj 24.9 ps),
and the bench now allows up to 400 ps.

At the fastest code (band 0, fine 0) the ring runs at 7.22 GHz at ff and 0 C, so the divider
must count at that rate.

Testbench
---------

benches/dco.py runs at the corner and temperature that signoff gives it, and makes one extra run
at the other temperature end for the drift. You can run it with::

   signoff sim signoff/gullclock.toml dco --corner tt --at temp=0

The band sweep holds every band at fine 0 in one run and at fine 4095 in another, changing the
code through the kit drivers while the ring runs, and takes each code's last whole period
before the next change. The band in use is found by a binary search with fine at 2048, as the
sequencer does it, from the sweep where a band lies clearly off 4 GHz and from mid-code runs
near it. The 4 GHz code in that band is found by a secant search on 3 ns runs, each started as
described above, which take the mean period of fb after the second rising edge. Every code
reaches the block through the kit's logic driver. The note on the bench's run time describes
the runs and their cost.

A step from code k to k + 1 turns off the bits below the lowest zero of k and turns that bit on,
so every step with the same number of trailing ones switches the same cells. Within 64 codes of
the 4 GHz code the bench takes the nearest step of each kind below bit 7, and every carry into
bit 7 or above, each from two 3 ns runs. The kick runs change the code through the kit drivers
at 5 ns and back at 8 ns, and fit lines to the fb edges over 2 ns before each change and from 1
to 3 ns after it. They run at both temperature ends. The settling runs last 50 ns after the
start and after fine11 turns off, and run at 100 C only (see the note on settling).

The window run opens one selb window from a quarter period before to a quarter period after
the ring's own fb edge after 3.7 ns, once the band plates on mx have settled, and takes the free
fb to mx delays from the four cycles before it (see the note on the residue window). ref_inj
comes from gc_refbuf, whose ref input is driven through 200 ohm by a 25 ps edge (10 to 90 %), and
its edge is aligned with the ring's own edge within 0.25 ps.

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
fine_lsb_ppm                largest step of every kind within 64 codes of the 4 GHz code
fine_monotonic              1 when all of those steps lower the frequency
fine_msb_step_ppm           step from fine 2047 to 2048, where it lies within the 64 codes
fmax_all_off_ghz            band 0 at fine 0, every switch off
settle_ppm                  period change from 5 to 50 ns, after a start or fine11 turning off
carry_kick_ps               largest phase kick of 2047 to 2048, 1023 to 1024 and back
supply_ppm_per_pct          frequency change for 1 % of supply at the 4 GHz code
fb_rise_ps                  20 to 80 % rise time of fb, free-running at the 4 GHz code
ref_inj_rise_ps             20 to 80 % rise time of ref_inj from gc_refbuf in the window
rise_mismatch_pct           ref_inj_rise_ps less fb_rise_ps, in percent of fb_rise_ps
power_mw                    supply power of the block and its loads at the 4 GHz code
window_runts                mux pulses shorter than a fifth of a period after the start
window_edges_ok             1 when every ck period is within 25 % of the ring period
residue_ps                  ref_inj to mx delay less fb to mx delay, equal edges at both pins
residue_mismatch_ps         largest residue_ps change over 10 seeds of 10 mV device mismatch
fb_nth_rise_ps              rise time of the fb edge that the window replaces
compare_skew_ps             ref_inj to cmp_ref fall less fb to cmp_fb fall, in the window
=========================== =================================================================

Results
-------

All figures below come from the schematic. With eight benches sharing the machine, the bench
ran over signoff's time limit at tt (20 minutes) and was stopped before it printed its figures.
The tt, 100 C column is computed with the bench's own functions from the simulations that run
had finished. The ss, 100 C column is from the same bench code run outside signoff, stopped
after its fine steps. The ff, 0 C figures are from single runs of the bench's frequency and
kick functions. Nothing was run at tt 0 C, ss 0 C or ff 100 C, and the seeded residue, the
window run and the doubled wire loads were not run on this design.

=============================== ============ ============ ============
Figure                          tt, 100 C    ss, 100 C    ff, 0 C
=============================== ============ ============ ============
fmin (GHz)                      2.408        1.827        3.314
fmax, every switch off (GHz)    6.054        5.071        7.223
overlap min (%)                 89.1         88.4         not run
band in use                     7            0            24 (c)
fine half-span, need (%)        not run      11.0, 2.9    9.6, 5.1 (c)
4 GHz fine code                 2250         2305         not run
largest step near 4 GHz (ppm)   69.9 (a)     92.7         not run
monotonic near 4 GHz            1 (a)        1            not run
settle_ppm                      0.5          1.2          not run
carry_kick_ps                   7.24         11.04 (b)    1.90 (b)
supply (ppm per %)              2911         not run      not run
=============================== ============ ============ ============

(a) 5 of the 8 kinds of step. The run stopped before the other three.

(b) 2047 to 2048 and back only.

(c) Bands 24 to 30 only, each from short runs. Band 24 is the nearest to 4 GHz at fine 2048
(3.978 GHz), so the band in use may be 23.

The ss, 100 C sweep and steps were run with gate loads on the fine inputs that have since been
taken out. The ss half-span uses the short runs of the band search at both temperature ends.

The settled step at the 2047 to 2048 carry was measured in separate 13 ns runs, from the
slopes of the fb edges 2 ns before the change and 5.5 to 8 ns after it. It is 207.9 ppm at tt,
100 C (band 7), about 3.2 LSB and over the 100 ppm of the LSB row, and 60.3 ppm at ss, 100 C
(band 0). Read 1 to 3 ns after the change, the same steps are 214 and 95 ppm, because the plates
that turned off are still settling then (a large carry leaves them up to about 0.2 V off their
level, and the period follows the plate level). The small-signal check of the cells gave no
error at this carry, so the error at tt comes from the large swing of the unit plates, which
changes their weight against the small cells by about 0.2 % in band 7 and not in band 0. The
3 ns runs behind fine_lsb_ppm share one start, which is fair for the small steps but not for a
large carry, so fine_lsb_ppm is least sure where the window around the 4 GHz code holds a carry
into bit 8 or above.

A supply change of 1 % moves the frequency by 0.29 % at the 4 GHz code (tt, 100 C). With
e_k = N/2 (T_k-1 + T_k) - T_ref and N = 16, a supply error held over a reference cycle moves
e_k by 11.6 ps per %, so 1 ps of e_k is 0.086 % of the supply (0.60 mV).

Open items
----------

The carry kick misses its 0.2 ps budget by a factor of 10 to 50 (see the note on carry kicks).
A fine DAC whose operating codes swap no more than a few tens of LSB at any carry would cut
both the kick and the settling after a carry. The bench needs about three times its target
of 10 CPU minutes a corner (see the note on the bench's run time), and the figures of its runs
on the blocks as they stand are in that note.
