Block benches at the crossings of the ranges
============================================

The sign-off corners pair slow transistors with the hot end, the low supply and slow passives
(ss: 0.665 V, 100 °C, rspread and cspread 1.2), and fast transistors with the cold end, the high
supply and fast passives (ff: 0.735 V, 0 °C, 0.8). The specification's ranges also allow the
pairs across them. Each block's shortest bench was run once at four such crossings, outside CI,
from the schematic with its wire loads, with the blocks and benches of commit cc00290. The wire
load on every local net stays cwire (0.15 fF) times cspread. The early clock tap on mxd (commit
2bd76a3) changed gc_dco, gc_div and the apd bench after these runs, and only the div bench was
run again with it (see the sel margin below).

=====================================  =======  ===========  ======  ================  ==========
Crossing                               Process  Temperature  Supply  rspread, cspread  Folder tag
=====================================  =======  ===========  ======  ================  ==========
slow and cold                          ss       0 °C         0.665   1.2               ss_cold
fast and hot at low supply             ff       100 °C       0.665   0.8               ff_hot_low
slow transistors with fast passives    ss       100 °C       0.665   0.8               ss_rc08
fast transistors with slow passives    ff       0 °C         0.735   1.2               ff_rc12
=====================================  =======  ===========  ======  ================  ==========

The two passives crossings keep the corner's own temperature end. In the sign-off runs the slow
rows (delay line step, sel margin, detector decision, DCO highest frequency) are tightest at ss
and 100 °C, and the fast rows (delay line range, DCO lowest frequency and fine half-span) at ff
and 0 °C. The dco bench also ran at the other end of both passives crossings (folders
dco_ss_rc08_t0 and dco_ff_rc12_t100), because its rows hold at 0 and 100 °C.

You can repeat a run with, for example::

   signoff sim signoff/gullclock.toml div --corner ss --at temp=100 --at rspread=0.8 \
       --at cspread=0.8 --out build/runs/crossings/div_ss_rc08

Each ``--at`` sets one value. The header of every run folder was read back
(``spec/BENCH/*/header.spice``): it holds the crossing's ``.temp``, ``vdd``, ``rspread`` and
``cspread``, and the decks' own wire loads carry the new cspread (for example ``Cw_fb`` at
0.48 fF, four wire loads at 0.8, in the apd decks of ss_rc08).

Coverage
--------

The dco bench covers gc_dco and gc_refbuf, the dly bench gc_dly, the apd bench gc_apd and the
div bench gc_div. gc_bbpd has no bench of its own, and only the model bench measures its offset
and gc_div's delay, which it prints as figures with no row. gc_obuf is only in the loop bench,
so no crossing covers it. The dco bench ran without ``--long``, so its seeded mux residue,
settling and carry-kick rows (dco_mux_mismatch, dco_settle, dco_carry_kick) were not run.

Results
-------

Every figure is from the schematic with wire loads, except the model bench's, which come from
the model fitted to its short transistor runs, and its jitters, which are estimates from impulse
sensitivity and ``.noise``. CPU minutes are the user and system time of the whole ``signoff
sim`` command on the shared machine. Run folders are under build/runs/crossings/.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Rows met
     - Rows missed (figure, limit)
     - CPU min
     - Run folder
   * - dly
     - ss_cold
     - 0 of 3
     - none measured: the bench did not finish (stopped at code 30)
     - 35.5
     - dly_ss_cold
   * - dly
     - ff_hot_low
     - 3 of 3
     - none
     - 4.4
     - dly_ff_hot_low
   * - dly
     - ss_rc08
     - 3 of 3
     - none
     - 5.5
     - dly_ss_rc08
   * - dly
     - ff_rc12
     - 3 of 3
     - none
     - 12.5
     - dly_ff_rc12
   * - apd
     - ss_cold
     - 0 of 6
     - none measured: the bench failed at its code search
     - 1.0
     - apd_ss_cold
   * - apd
     - ff_hot_low
     - 6 of 6
     - none
     - 4.4
     - apd_ff_hot_low
   * - apd
     - ss_rc08
     - 6 of 6
     - none; stretch: apd_offset_budget 1.4 (<= 1.2 ps)
     - 4.3
     - apd_ss_rc08
   * - apd
     - ff_rc12
     - 6 of 6
     - none
     - 4.2
     - apd_ff_rc12
   * - div
     - ss_cold
     - 2 of 3
     - div_sel_window 0.07044 (>= 0.125)
     - 5.8
     - div_ss_cold
   * - div
     - ff_hot_low
     - 2 of 3
     - div_sel_window 0.08716 (>= 0.125)
     - 4.9
     - div_ff_hot_low
   * - div
     - ss_rc08
     - 1 of 3
     - div_count 1 (<= 0), div_sel_window 0.0373 (>= 0.125)
     - 3.7
     - div_ss_rc08
   * - div
     - ff_rc12
     - 3 of 3
     - none
     - 7.8
     - div_ff_rc12
   * - div
     - ss_cold_ckearly
     - 3 of 3
     - none
     - 5.3
     - div_ss_cold_ckearly
   * - div
     - ff_hot_low_ckearly
     - 3 of 3
     - none
     - 8.4
     - div_ff_hot_low_ckearly
   * - div
     - ss_rc08_ckearly
     - 2 of 3
     - div_count 1 (<= 0)
     - 4.8
     - div_ss_rc08_ckearly
   * - div
     - ff_rc12_ckearly
     - 3 of 3
     - none
     - 8.5
     - div_ff_rc12_ckearly
   * - dco
     - ss_cold
     - 9 of 10
     - dco_mux_residue -1.877 (>= -0.3 and <= 0.3 ps)
     - 19.3
     - dco_ss_cold
   * - dco
     - ff_hot_low
     - 9 of 10
     - dco_mux_residue -0.4396 (>= -0.3 and <= 0.3 ps)
     - 15.8
     - dco_ff_hot_low
   * - dco
     - ss_rc08
     - 8 of 10
     - dco_mux_residue -0.6214 (>= -0.3 and <= 0.3 ps), dco_fine_lsb 174.2 (<= 100 ppm)
     - 12.6
     - dco_ss_rc08
   * - dco
     - ff_rc12
     - 8 of 10
     - dco_mux_residue -2.178 (>= -0.3 and <= 0.3 ps), dco_fine_lsb 105 (<= 100 ppm)
     - 14.3
     - dco_ff_rc12
   * - dco
     - ss_rc08_t0
     - 0 of 10
     - none measured: the bench failed in its 4 GHz code search
     - 6.5
     - dco_ss_rc08_t0
   * - dco, with KLU
     - ss_rc08_t0
     - 9 of 10
     - dco_mux_residue -0.602 (>= -0.3 and <= 0.3 ps)
     - 12.0
     - ../s12/dco_ss_rc08 (0 °C)
   * - dco
     - ff_rc12_t100
     - 8 of 10
     - dco_mux_residue -2.866 (>= -0.3 and <= 0.3 ps), dco_fine_lsb 150.8 (<= 100 ppm)
     - 16.3
     - dco_ff_rc12_t100
   * - model
     - ss_cold
     - 6 of 6
     - none; stretch: cold_start 11.11 (<= 10 us), model_ring_thermal 0.2666 (<= 0.2 ps)
     - 13.1
     - model_ss_cold
   * - model
     - ff_hot_low
     - 6 of 6
     - none; stretch: model_ring_thermal 0.3144 (<= 0.2 ps)
     - 10.7
     - model_ff_hot_low
   * - model
     - ss_rc08
     - 6 of 6
     - none; stretch: cold_start 15.1 (<= 10 us), model_ring_thermal 0.3103 (<= 0.2 ps)
     - 11.3
     - model_ss_rc08
   * - model
     - ff_rc12
     - 0 of 6
     - none measured: the bench failed, no ratio locked (n_unlocked 6, limit 0)
     - 13.1
     - model_ff_rc12

Misses
------

apd bench, slow and cold
~~~~~~~~~~~~~~~~~~~~~~~~

The bench stopped in its code search. The deck of its second probe (band 12, fine 2048) found
no operating point: dynamic and true gmin stepping and source stepping failed, and the transient
fallback ended with "Timestep too small" at the initial time point (trouble with node band0).
This is the failure that doc/notes/dco-timestep.rst records for the dco bench at ss and 0 °C.
The switch nodes of the plates that are off have no DC path but their pull-downs' leakage.
The dco, loop and model decks carry ``.option rshunt=1e12 itl1=1000`` for it, and the apd decks
do not. The same deck with that option ran (7.4 CPU seconds, probe/apd_ss_cold).

A copy of benches/apd.py with ``rshunt=1e12 itl1=1000`` added to FREE_OPTIONS and OPTIONS, run
with this run folder's header and netlist, met every apd row (probe/apd_ss_cold_shunt, 5.2 CPU
minutes, band 1, fine 1862):

=====================  ==========  ================
Figure                 Value       Limit
=====================  ==========  ================
offset_ps              1.003       ≤ 2 (1.2 stretch)
offset_nominal_ps      +0.173      ±0.5
kickback_ps            0.0019      ≤ 0.1
decision_ps            75.6        ≤ 1000
dead_band_ps           0           ≤ 0.05
nonmonotonic_rounds    0           0
=====================  ==========  ================

The mend is the shunt option in both option strings of benches/apd.py. With it in the bench
(commit 2cf0b15), ``signoff sim`` at this crossing met every apd row: offset 0.996 ps, offset
with no mismatch +0.179 ps, decision 75.6 ps (build/runs/s11/xapd_ss_cold).

dly bench, slow and cold
~~~~~~~~~~~~~~~~~~~~~~~~

The bench did not finish. Codes 30 and 270 found their operating points, but their transients
then advanced in steps of about 4 fs, some 0.7 ps of the 230 ps run a minute. The run was
stopped after 14 minutes, 8.5 ps into code 30, and the bench failed.
doc/notes/bench-operating-point.rst met the same crawl at code 30 at ss and 0 °C. Code 30 alone,
from its own operating point in a new ngspice, crawled as well, so the state is the code's own
and not carried over from code 29. Started from zero with the edge at 450 ps (the bench's
``compare`` form), codes 30 and 270 gave 72.730 ps and 100.000 ps, in line with their neighbours.

The Sparse solver in place of KLU ran every code, but four codes then read 0.12 to 1.45 ps away
from runs started from zero (code 419 gave 115.38 ps against 116.83 ps), so it is no cure. The
1 Tohm shunt of the dco decks is. Code 30 from rest with ``rshunt=1e12`` ran at once (72.744 ps),
and a copy of benches/dly.py with ``rshunt=1e12`` added to its option line, with one worker,
gave the whole table (probe/dly_ss_cold_shunt, 5.8 CPU minutes): range 57.85 ps, largest step
0.121 ps, monotonic. Every code that the failed run had reached lies within 0.016 ps of it. The
mend is ``rshunt=1e12`` on the option line of benches/dly.py. With it in the bench (commit
2cf0b15), ``signoff sim`` at this crossing gave range 57.85 ps, largest step 0.121 ps and a
monotonic line in 2.9 minutes (build/runs/s11/xdly_ss_cold).

The shunt then stalled the chunk of codes 384 to 447 at ff ("Timestep too small") in the CI run
of commit ac6e757. A chunk that stalls with the shunt now runs again without it (commit
e6d2777), and ``signoff sim`` at tt, ss and ff met every dly row (build/runs/s11/dly_tt, dly_ss
and dly_ff, schematic; at ff range 50.17 ps, largest step 0.110 ps).

dco bench, slow transistors with fast passives at 0 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dco bench at ss_rc08 was also run at 0 °C (folder dco_ss_rc08_t0). Its band sweep passed
and chose band 19, but the 3 ns run of the 4 GHz code search (band 19, fine 1951) found no
operating point. Gmin and source stepping failed, and the run stopped with "Timestep too small"
at its initial time point (trouble with node band0), although the deck carries ``.option
rshunt=1e12 itl1=1000``. The bench then failed and printed no rows. Its sweep's progress lines
give 3.030 to 7.245 GHz and a least band overlap of 92.7 %, which would meet dco_fmin, dco_fmax
and dco_overlap, but no row was judged.

The same deck with KLU in place of the default Sparse solver ran, and so did the deck with
``rshunt=1e10`` (10 Gohm, under 70 pA a node at 0.665 V). Both gave a period of 251.12 ps over
five periods, within 0.001 ps of each other (probe/dco_ss_rc08_t0, about 27 CPU seconds each).
The 1 Tohm shunt therefore does not settle the operating point at every crossing. The dco
decks now take KLU (``.option klu`` beside the shunt). With it, ``signoff sim`` at this
crossing ran at both temperature ends (build/runs/s12/dco_ss_rc08, 23.3 CPU minutes). At 0 °C it
chose band 18 at fine 2133 and met every row but dco_mux_residue (-0.602 ps), and at 100 °C it
gave the same misses as before (dco_mux_residue -0.623 ps, dco_fine_lsb 173.9 ppm at the 2047 to
2048 carry).

Divider count, slow transistors and fast passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The div bench counted 17 ck periods for N = 16 at the fastest code (div_count 1 against 0).
With ss transistors and passives at 0.8 the ring's fastest period is 140.9 ps (7.10 GHz), as
short as at ff, because most of the ring's delay is RC, while the divider's flops run at ss speed.
A run with N = 16 held from the start (probe/div_ss_rc08, hold16) counted 17 in every interval
after the first, so the ratio change of the count run is not the cause. The rerun with the early
clock tap (div_ss_rc08_ckearly) also counts 17 for N = 16, at a fastest period of 141.1 ps.

At N = 16 the terminal count waits for the longest ripple. The carry from 15 to 16 passes all
five TSPC bits and reaches bit 4 116.7 ps after its ck rise (run ripple16 in the same folder).
That leaves 24 ps before the next ck rise, too little for the compare stack of the apw flop, so
apw rises one ck period late. Every other ratio ends on a count whose last change ripples
through fewer bits.

The mend widens the stages on that carry and the compare stack of the apw flop, and leaves bit 0
and the load on ck as they were (commit 3c9d017, doc/notes/div-carry.rst).
The carry into bit 4 now takes 62.4 ps at this crossing, and the div bench counts every ratio
right. The div bench was run at the three sign-off corners and the four crossings with it, from
the schematic (``signoff sim``, run folders build/runs/divcarry/after_*, the former gc_div in
before_*). Every div row holds in every run. carry_ui and compare_lead_ui are in periods of the
fastest code, which the table gives.

==========  ===========  ======  ========  =======  ==========  ===========  =======
Run         Fastest      Count   carry_ui  compare  sel margin  fb to        CPU min
            period (ps)  errors            lead_ui              fb_div (ps)
==========  ===========  ======  ========  =======  ==========  ===========  =======
tt          162.5        0       0.312     0.426    0.214 T     41.15        3.0
ss          193.6        0       0.362     0.407    0.141 T     59.42        3.6
ff          136.9        0       0.288     0.436    0.193 T     30.68        6.7
ss_cold     192.0        0       0.338     0.414    0.153 T     54.44        4.2
ff_hot_low  142.8        0       0.328     0.430    0.230 T     37.00        4.2
ss_rc08     141.1        0       0.442     0.379    0.159 T     50.25        3.3
ff_rc12     195.2        0       0.222     0.443    0.213 T     35.36        5.4
==========  ===========  ======  ========  =======  ==========  ===========  =======

ss_rc08 keeps the longest carry and the least lead. There the former gc_div gave 1 count error
(before_ss_rc08) and a carry of 0.826 of a period (build/runs/divcarry/probe/base_rc08, N = 16 held). The former
gc_div's delay from fb to fb_div was the same within 0.02 ps at tt, ss, ff and ss_rc08 (41.15,
59.43, 30.68 and 50.25 ps), so the realignment balance does not move. The sel margin moved by
at most 0.001 T. Among the crossings only ss_rc08 was run with both versions. With the wire loads
doubled at ss_rc08 (after_ss_rc08_cw2) the counts are right and the sel margin is 0.110 T, and
the former gc_div counted 17 there with a carry longer than the period (doc/notes/div-carry.rst).

A row at ss with passives at 0.8 keeps this case in the sign-off. It is not yet in
signoff/gullclock.toml.

Divider sel margin
~~~~~~~~~~~~~~~~~~

With the blocks of commit cc00290 the sel margin missed at three crossings: 0.070 T at
ss_cold, 0.087 T at ff_hot_low and 0.037 T at ss_rc08, against 0.125 T. ff_rc12 met it
(0.133 T). In every run the window's close (the sel fall) set it, just before the fb fall,
because ck was taken from mx behind Rmx (doc/notes/div-window-close.rst). ss_rc08 was the
worst, because the ring's RC delay shrinks with the passives while the gates of the close path
stay at ss speed, so the close took a larger share of the period (7.8 ps before the fb fall in
a 209.8 ps period).

The early clock tap on mxd (commit 2bd76a3) is that mend. The div bench was run again at every
crossing with it (folders div_*_ckearly, commit c974d34), and the margin now holds at all four:

===========  ====================  ====================
Crossing     sel margin, cc00290   sel margin, c974d34
===========  ====================  ====================
ss_cold      0.070 T               0.153 T
ff_hot_low   0.087 T               0.228 T
ss_rc08      0.037 T               0.158 T
ff_rc12      0.133 T               0.213 T
===========  ====================  ====================

DCO mux residue
~~~~~~~~~~~~~~~

The open-loop residue misses at every crossing, as it does at every sign-off corner: -1.877 ps
at ss_cold, -0.440 ps at ff_hot_low, -0.621 ps at ss_rc08, and -2.178 and -2.866 ps at ff_rc12
(0 and 100 °C), against ±0.3 ps. Its cause in the open-loop run is not found yet
(signoff/pending).

DCO fine LSB at the passives crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The largest fine step within 64 codes of the 4 GHz code misses 100 ppm at both passives
crossings, each time at a carry. At ss_rc08 the 4 GHz code is 2051 in band 18, so the window
holds the 2047 to 2048 carry, which steps 174.2 ppm while every other step lies between 56 and
61 ppm. At ff_rc12 the code is 1812 in band 1 at 0 °C and 1751 at 100 °C, and the 1791 to 1792
carry steps 105.0 and 150.8 ppm against 73 to 82 ppm for the others. This is the cause that
signoff/pending gives at tt, ss and ff: the unit plates swing more at the large carries than a
small-signal check shows (doc/notes/dco-fine-units.rst).

Model bench
~~~~~~~~~~~

The model bench met every binding row at ss_cold, ff_hot_low and ss_rc08, and failed at
ff_rc12 (below). Its stretch rows miss as they do at the sign-off corners: the ring's white
jitter a period (estimate) exceeds the plan's 0.2 ps at every crossing, and the cold start takes
longer than 10 µs at ss_cold and ss_rc08. The table gives its figures that have no row, which
are the only measurements of gc_bbpd and of gc_div's delay at the crossings (model bench, from
the schematic, the jitters estimates and the last four lines from the model).

=======================================  ========  ==========  ========  ================
Figure                                   ss_cold   ff_hot_low  ss_rc08   ff_rc12
=======================================  ========  ==========  ========  ================
ring code                                band 1    band 20     band 18   band 1
gc_div delay, fb to fb_div               54.3 ps   36.3 ps     49.8 ps   34.5 ps
gc_bbpd offset                           -4.15 ps  -2.84 ps    -4.33 ps  -2.85 ps
ref_dly after ref_inj at trim 0          -5.6 ps   +11.2 ps    +32.7 ps  -30.6 ps
ring white jitter a period (estimate)    0.267 ps  0.314 ps    0.310 ps  0.256 ps
gc_refbuf jitter (estimate)              0.074 ps  0.049 ps    0.136 ps  0.064 ps
integrated jitter (estimate)             0.51 ps   0.60 ps     0.60 ps   no lock
tracking bandwidth                       0.90 MHz  0.46 MHz    0.54 MHz  no lock
cold start to lock, N = 16               11.1 µs   8.4 µs      15.1 µs   no lock
settled trim, N = 16                     494       196         103       511, CAL_FAIL
=======================================  ========  ==========  ========  ================

Realignment range
~~~~~~~~~~~~~~~~~

At ff_rc12 the model locked no ratio from cold (n_unlocked 6 in its model.log), so the bench
failed and printed none of its rows. The model bench has since been changed (commit d7b8c0b)
to count such a ratio in n_unlocked alone, and was not run again here. A cold start at N = 16
with the state trace on (probe/model_ff_rc12) goes through BAND, ACQ and INJECT, and in TRIM
walks trim from 256 to 511, where the sequencer sets CAL_FAIL at cycle 2631.

Realignment balances when gc_dly adds the divider's delay plus the bang-bang detector's offset
less the time by which ref_dly trails ref_inj at trim 0. The table gives that need against the
line's range at each crossing with the blocks of commit cc00290 (model bench figures, dly bench
ranges, and for ss_cold the range of the shunted copy). At ff_rc12 the need exceeded the range,
and at ss_cold it left 3.5 % of it.

===========  ==========  ===========  ================  ===============
Crossing     Need (ps)   Range (ps)   Need, of range    Model's trim
===========  ==========  ===========  ================  ===============
ss_cold      55.8        57.85        96 %              494
ff_hot_low   22.2        57.65        38 %              196
ss_rc08      12.8        63.57        20 %              103
ff_rc12      62.3        50.45        123 %             511, CAL_FAIL
===========  ==========  ===========  ================  ===============

The two reference paths followed different parts of the PDK. The injection branch of gc_refbuf
copies the ring's inv2 with its resistor and its r2 load, so ref_inj's delay is mostly RC and
follows rspread and cspread, while ref_pd, gc_dly and gc_div were gates and followed the
transistors. From the sign-off corners to the passives crossings, ref_dly less ref_inj at trim
0 moved from +3.2 to -30.6 ps at ff and from +1.5 to +32.7 ps at ss, about 32 ps each way, and
the need spanned 12.8 to 62.3 ps over the crossings.

The ref_pd branch of gc_refbuf now carries about a quarter of the injection branch's RC
(doc/notes/refbuf-path-tracking.rst, which also gives why a whole copy cannot balance). The
model bench was run again at the sign-off corners and at all four crossings with it, at
commit 8bc7a4c. The table gives the need against the range of the line in the same run
(code 511 less code 0 of the model bench's table), and the model's settled trim at N = 16.
Every delay is from the schematic, and the trim is the model's. Run folders are under
build/runs/refbuf/.

===========  ==========  ===========  ================  ===============  =====================
Crossing     Need (ps)   Range (ps)   Need, of range    Model's trim     Run folder
===========  ==========  ===========  ================  ===============  =====================
ss_cold      43.61       57.77        75 %              not run          model_ss_cold_r9k
ff_hot_low   14.17       57.49        25 %              124              model_ff_hot_low_r9k
ss_rc08      9.87        63.35        16 %              80               model_ss_rc08_r9k
ff_rc12      41.95       50.41        83 %              425              model_ff_rc12_r9k
===========  ==========  ===========  ================  ===============  =====================

At the sign-off corners the need is 26.92 ps (50 %) at tt, 41.65 ps (65 %) at ss and 14.53 ps
(29 %) at ff (model_tt_r9k, model_ss_r9k, model_ff_r9k).

The need now lies between 16 and 83 % of the range, inside the 10 to 90 % that leaves a tenth
of the range at each end, and the model locks every ratio wherever it ran. At ss_cold the model bench stopped
in the ``.noise`` run of the ring (noise/ring_hold1, "Timestep too small", trouble with node
band0), a deck of gc_dco alone, after it had measured the reference path and the detector's
offset. Its divider delay (56.53 ps) and range were read from that run's own divider and delay
line waveforms with the bench's edge rule, outside the bench, and the model did not run.

trim_margin (at least 10 % from either end) is a loop bench row, and the loop bench ran at tt
only (build/runs/refbuf/loop_tt_r9k, every loop row met, trim margin 40.9 %). The model's
trim is not the loop's: at tt the model settles at 254 and the loop bench's settling run at
209. The crossings therefore still need the loop bench to show their margins, and ss_rc08 and
ff_rc12 are the nearest to an end.

What was not run
----------------

* The dco bench at ss_rc08 and 0 °C past its band sweep, because it failed there (see above).
* The dco bench's long runs, so dco_mux_mismatch, dco_settle and dco_carry_kick have no figure
  at any crossing.
* gc_obuf, which only the loop bench drives, and the loop and agree benches.
* The apd and dly benches at ss_cold as they stand. Both fail there, and their figures above
  come from copies with the shunt option, run outside ``signoff sim`` with the run folder's
  header and netlist.
* The dco, apd, dly and model benches with the early clock tap of commit 2bd76a3, which landed
  after their runs. No block or bench was changed for these runs.
* The model bench at ss_cold past its noise budget with the blocks of commit 8bc7a4c (see
  Realignment range).

