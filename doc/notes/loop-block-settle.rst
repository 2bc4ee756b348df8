Settling run fitted to block decks, with transistor detectors
=============================================================

A settling run in the form that review finding E7 asks for was built and run at tt and ss: the
behavioural ring and window fitted to short gc_dco and gc_div decks in place of the injection
fit, gc_refbuf, gc_dly, gc_bbpd, gc_apd and gc_div's own fb_div stage on transistors, started in
TRIM's wide decimation as before. It settled without a stall and cost about 4 CPU minutes a
corner less than the bench with the injection fit, but its trim settled too high at both
corners, so the locked run's decisions disagreed in sign with its own e_k (signs_ok 0). The
bench keeps the injection fit. The code of this form is kept outside the tree, as a patch
against commit 9c43b99 (build/runs/loop3/block-settle.patch).

Form that was run
-----------------

=================== ======================================= =====================================
Deck                Circuit                                 What it gave
=================== ======================================= =====================================
divider             gc_div at N = 16 from rest (uic),       apw's lead, lag and ramp, selb's open
                    clocked by the last ring period of the  and close, fb to fb_div (44.26 ps at
                    preset gc_dco deck, repeated 40 times   tt)
injection           gc_dco with gc_refbuf injecting once a  the period with injection on, the fine
                    reference period from rest (uic), selb  code for 4 GHz, cmp_ref's and cmp_fb's
                    drawn from the divider deck's window,   delays and ramps, ref_inj's shift
                    gc_div's own gates on fb, ck and        under the mux
                    ck_early; three injected cycles, the
                    first on the free top level's Nth edge
settling run        behavioural ring and window; cmp_ref    trim and fine at rest
                    and cmp_fb drawn by the simulator's own
                    gates from the ring's events; gc_apd,
                    gc_bbpd and gc_div's fb_div stage on
                    transistors; gear
=================== ======================================= =====================================

Both block decks ran at the locked run's step (0.5 ps) and reltol (1e-4).

Findings
--------

* gc_div's load on ck speeds the ring. With one inverter on each tap (the preset decks'
  loads), the injection deck at tt read e_k 3.25 ps at fine 2363, where the CI injection fit on
  the top level read 0.01 ps. A heavier ck slows the tap's edge, which then takes less Miller
  charge off the ring node that drives it. With copies of gc_div's own gates on fb, ck and
  ck_early the deck read -0.35 ps (build/runs/loop3/hand/inj5 and inj6).
* The preset gc_dco decks are still settling from their start: at band 7, fine 2363 the period
  falls from 252.2 to 250.5 ps over 1 to 2.8 ns, where the top level runs 249.99 ps after
  4.5 ns. Their code is only a start for the free top level's correction.
* ref_inj crosses 1.53 ps earlier at tt (1.97 ps at ss) with gc_dco's own gates on it than with
  the copies that the balance deck and the settling run hang on it, while ref_dly does not move.
  Without that shift the settling run put trim 22 codes high at tt (build/runs/loop3/tt1).
* The co-simulation dropped one of two output changes 61 fs apart: cmp_fb's rise was lost in 11
  of 259 cycles when cmp_ref and cmp_fb came from the logic through bridges, and gc_apd then
  read the ring early at e_k of +2.4 ps. The same logic in Icarus alone gave every change.
  Drawing both taps with the simulator's own gates from the ring's events, several picoseconds
  apart, removed it, and every tap then fell within 2 fs of its asked time.
* With trap, the time step collapsed as gc_bbpd regenerated on fb_div a few picoseconds after
  ref_dly, at every largest step from 40 to 5 ps and always within 0.3 ps of the same point of
  the cycle (build/runs/loop3/tt3 and tt4, five stalls each). Gear ran through the same decks,
  and with it the settling run settled at tt and ss without a stall. Dummy sources that hold the
  step short over apw's rise, the decisions, fb_div's rise and fb's clearing pulse were needed
  as well (stalls at three further points in hand runs, build/runs/loop3/hand/set1 to set5).

Results
-------

Every figure is from the schematic, in the bench runs named.

=================== ======================= ======================= =========================
Figure              tt (loop3/tt5)          ss (loop3/ss2)          CI run of 707713c, tt / ss
=================== ======================= ======================= =========================
settled trim        216 (preset 214)        285.7 (preset 286)      206 / 277
settle cycles       218                     198                     252 / 202
locked e_k at rest  0.425 ps                0.68 ps                 -0.33 / 0.24 ps
apd_flip_ps         -0.172 ps               0.047 ps                -0.172 / 0.047 ps
signs_ok            0 (bb_early 1, apd 1)   0 (bb_early 1, apd 1)   1 / 1
period error        1.19 ps                 1.66 ps                 0.65 / 1.23 ps
reference spur      -46.8 dBc               -48.7 dBc               -60.7 / -55.6 dBc
CPU minutes         29.7                    28.5                    34.2 / 32.5
wall minutes        27.4                    26.2                    39.5 / 38.1
=================== ======================= ======================= =========================

At rest in the locked run the ring stood 0.6 ps beyond gc_apd's flip at both corners, and
gc_bbpd called it early in every judged cycle while gc_apd called it late. So trim stood
higher than the transistor loop balances, and the settling run's bang-bang balance lies about
1 ps of e_k from the top level's. The injection deck's period was 0.5 ps of e_k off as well:
at fine 2364 the locked run at tt rested at 0.425 ps, where the deck put the ring at -0.1 ps.
Two of the settling run's approximations were then measured at tt on block decks, with the
injection deck's own edges of loop3/tt5 (build/runs/loop3/hand/fbshape and apdshape,
schematic):

* fb drawn as a straight ramp into gc_div's fb_div stage. In the balance deck at trim 256,
  gc_bbpd flips with fb's mid-swing 2.20 ps after ref_inj on the straight 30.9 ps ramp and
  2.50 ps after it on the injection deck's own Nth fb edge. The straight ramp therefore leaves
  fb_div 0.30 ps late, about 3 trim codes high.
* cmp_ref and cmp_fb drawn as straight ramps. gc_apd flips at e_k of -0.203 ps on them and at
  -0.172 ps on the injection deck's own taps, the same flip as on the locked run's taps, so
  this approximation moves trim by well under a code.

The fb shape explains about half of the bang-bang detector's shift. The rest, at least 0.3 ps,
is not found; the stage copy carries only gc_div's gates on its nodes, not the block's other
couplings, and ref_dly in the settling run was not compared with the top level's.

Cost of each run at tt (loop3/tt5; each simulation runs on one thread):

=================== ============= ======================================================
Run                 CPU minutes   Note
=================== ============= ======================================================
gc_dco presets      1.7           9 decks, two at a time
free ring           1.9           9 ns of the top level at 0.5 ps
divider deck        1.4           10 ns of gc_div
balance decks       0.3           14 decks
injection deck      2.2           19.8 ns of gc_dco and gc_refbuf
settling run        7.3           234 cycles with the calibration run, 1.8 s a cycle
locked run          13.5          14 cycles at 0.5 ps
detector replay     1.8           9 decks
=================== ============= ======================================================

The locked run took 13.5 CPU minutes here against 15.2 in the CI run, so part of the saving
is the machine's load. The settling run costs 1.8 CPU seconds a cycle with the transistor detectors against about
0.5 without them, because the step is held short over each decision. The locked run alone is
13.5 to 15 CPU minutes, so the bench cannot reach its target of 24 CPU minutes a corner in
this form either.
