Aperture and bang-bang detectors
================================

gc_apd
------

gc_apd tells you which rising edge reached the mux first, ref_inj or fb. It follows the
zero-offset aperture detector of the ISSCC paper "A 0.2-to-1.45GHz Subsampling Fractional-N
All-Digital MDLL with Zero-Offset Aperture PD-Based Spur Cancellation and In-Situ Timing Mismatch
Detection" (section "Zero-offset Aperture Phase Detector").

Both inputs enter identical stacked inverters (ref_n, fb_n). Their falling outputs race in a
cross-coupled NOR2 arbiter, and the first one to fall raises its grant (ref_win or fb_win) and
locks the other out. A grant is written into a keeper latch (hold, hold_n) by an nmos stack that
also needs apw high and the other input's arrival, taken from a small inverter on the other
buffer (fb_p, ref_p). Nothing from the divider times the arbiter, so apw only decides whether a
result is kept. early is the buffered latch output.

The arbiter hands the grant to ref when fb falls again while ref is still high. Because the latch
is only written while the other input is high, that late grant never reaches early.

=========  =========  ===========================================================
Port       Direction  Function
=========  =========  ===========================================================
ref        in         ref_inj from gc_refbuf
fb         in         fb from the ring
apw        in         arm window from gc_div, one ring period wide
early      out        1 when the rising edge of ref comes before that of fb
vdd, vss   supply
=========  =========  ===========================================================

The cell has 32 devices.

Timing
~~~~~~

apw must be high before the earlier edge arrives and must stay high until the latch has been
written. The time from the later edge to early at mid-swing is given in the results below. If
the later edge arrives after apw has fallen, early keeps the previous decision. The decision is
settled well within 1 ns and holds until the next apw, so the logic can take it 2 ns after the
edges.

Note that apw (win) falls at the ck rise that follows the Nth fb edge. From the timing of the ring
that is 2d plus the ck buffer and register delays after the edge, roughly 80 to 100 ps, while the
capture takes about 90 ps at ss. gc_div must therefore hold apw high for longer, for example by
clearing it on the next ck fall. The bench keeps apw high for 100 ps after the edges.

Both inputs present the same load, the gates of 4 nmos fins and 6 pmos fins. That is about two
and a half times the load of the divider's first stage, and gc_dco and gc_refbuf must carry it on
fb and ref_inj alike.

Offset
~~~~~~

The threshold mismatch of the two input stages sets almost all of the offset. With edges of
about 45 ps (20-80 %) a 10 mV shift at the pin is close to 1 ps, and the device next to the output
in each stack carries the largest weight. The bench gives every device 10 mV sigma whatever its
size, so the stack (twice the gate area of a plain inverter) is the only way the bench can credit
more area. If you change the input stage, rerun the full bench, because a search over a few
devices does not predict the worst of 20 seeds.

Near the flip point the decision also depends on the previous decision, over a band of about
0.35 ps at tt.

gc_bbpd
-------

gc_bbpd is a true single-phase clock (TSPC) flop, clocked by ref_dly with fb_div as data,
followed by an inverter that drives early. early is 1 when fb_div is already high at the
rising edge of ref_dly (the ring leads). The second stage is precharged every cycle and no node
keeps the previous decision, so the flip point does not depend on it. The output node q is
dynamic while ref_dly is low, which it holds well past the 2 ns after which the logic samples
early. The cell has 11 devices.

=========  =========  ===========================================================
Port       Direction  Function
=========  =========  ===========================================================
ref_dly    in         clock, from gc_dly
fb_div     in         data, from gc_div
early      out        fb_div sampled at the rising edge of ref_dly
vdd, vss   supply
=========  =========  ===========================================================

The flip point of the flop lies between 0 and 10 ps of data ahead of the clock. The realignment
loop trims it out, so only its stability matters.

Verification
------------

The apd bench (benches/apd.py) rewrites the gc_apd subcircuit of the signoff netlist into one
copy a seed, with delvtrand on every device drawn from a normal distribution of 10 mV sigma
(NumPy default_rng, seeds 1 to 20). Each input is driven through an inverter copy of the ring's
last stage, whose output load is chosen once per corner from a fixed list to give edges nearest
45 ps (20-80 %). Every transient holds one decision a 4 ns cycle with the time difference
stepping, and three rounds of nine points narrow a window of +-10 ps to 0.02 ps. The nominal cell
is searched the same way, and one more deck measures kickback and decision time. Run it with::

   signoff sim signoff/gullclock.toml apd --corner tt

==================  ========================================================================
Figure              Meaning
==================  ========================================================================
offset_ps           worst absolute offset of the 20 seeds (input time difference at the flip)
offset_nominal_ps   offset of the cell without mismatch
kickback_ps         largest change in an input's delay between decisions and with apw low
decision_ps         time from the later input edge to early at mid-swing
==================  ========================================================================

Results from the schematic, apd bench, at each corner's own temperature:

=====================  ========  ========  ========  ==========================
Figure                 tt        ss        ff        Limit
=====================  ========  ========  ========  ==========================
offset_ps              2.19      2.67      1.85      2 (design target 1.2)
offset_nominal_ps      -0.21     -0.31     -0.17
kickback_ps            0.027     0.071     0.028     0.1
decision_ps            66        89        52        1000
edge 20-80 % (ps)      43.7      44.7      42.5      about 45
seed spread (sigma)    1.16      1.35      1.00
=====================  ========  ========  ========  ==========================

The locked 2 ps row is missed at tt and ss and met at ff, and the 1.2 ps design target is missed
at every corner. Input swapping on alternate reference cycles, undone in the logic, is the
planned remedy and is not built. The bench takes about 3.5 minutes a corner with two ngspice
processes.

The table below was measured on an earlier static master-slave version of gc_bbpd, which the
closed loop showed to have 3.4 ps of hysteresis (doc/notes/loop-bbpd-hysteresis.rst). The TSPC
version has not been run through this deck. gc_bbpd was checked with its own deck outside signoff, with ref_dly and fb_div driven through
two inverters from 25 ps edges behind 200 ohm and early loaded by an nfin=2 inverter. Data led or
trailed the clock by 40 ps, by 30 to 5 ps in 5 ps steps, by 0 and by 5 to 20 ps.

=======  =================================  ==========================================
Corner   Flip point (data ahead of clock)   early at 1.9 ns and 3.9 ns after the clock
=======  =================================  ==========================================
tt       0 to 5 ps                          full swing and held, both senses
ss       0 to 5 ps                          full swing and held, both senses
ff       0 to 5 ps                          full swing and held, both senses
=======  =================================  ==========================================

With reltol tightened to 1e-5 the ss flip point moved to 5 to 10 ps, so at ss the 10 ps margin on
the side of data ahead of the clock is only just met.
