StrongARM aperture detector
===========================

gc_apd is a StrongARM-type latch that tells you which of the mux's two enabled gate outputs
fell first in the injection window. Its inputs are cmp_ref (NAND_B, the reference edge) and
cmp_fb (NAND_A2, the ring's Nth edge). Both are enabled copies of one gate under identical loads,
so they fall when the mux would pass each edge, and each falls once a reference cycle.

Each input drives exactly one inverter (pmos_lvt and nmos_lvt, nfin=2, l=20n) and nothing else.
gc_dco carries the same inverter on the outputs of NAND_A and NAND_B2, so all four NAND outputs
see the same load. The inverter outputs (ref_n, fb_n) rise and drive the two nmos of the input
pair. While apw is low, the tail is off and both halves (outr, outf and the input pair drains
xr, xf) are precharged to vdd, so every decision starts from the same state. apw rises well
before the window opens. At that time ref_n and fb_n are both low, so no current flows and the
latch waits. The first input to rise starts pulling its own side down, the cross-coupled pair
regenerates, and the winning side's output inverter raises its set line (setr or setf). The set
lines drive a set-reset latch of two NOR gates, which holds the decision through the next
precharge. early is the buffered latch output. Nothing from the divider times the decision,
and apw only arms and resets the latch.

=========  =========  ===========================================================
Port       Direction  Function
=========  =========  ===========================================================
ref        in         cmp_ref from gc_dco, compared on its falling edge
fb         in         cmp_fb from gc_dco, compared on its falling edge
apw        in         arm, high from before the window opens until after the decision
early      out        1 when ref fell first (the reference leads)
vdd, vss   supply
=========  =========  ===========================================================

The cell has 31 devices. outr and outf each drive one inverter of their own (setr, setf) and
the latch sits behind them, so the load on the regenerating nodes does not depend on the last
decision (doc/notes/apd-latch-load.rst). early drives the D pin of a kit flip-flop and its
wire.

Timing
------

apw must be high before the earlier of the two edges and must stay high until the set line has
risen. In the bench apw rises 0.65 ring periods before the Nth fb rise and falls 0.36 periods
after it, as the divider places it in the loop (162.6 ps before and 89.0 ps after at tt). The
set line rises within about 45 ps of the later input edge, slowest near the flip point, and
early settles within 85 ps at every corner (decision_ps below). The logic samples early 2 ns after the edges. If apw
falls before the latch has resolved, both halves are precharged and early keeps the previous
decision. The bench counts such a case as a decision that is not clean, and none was found at
0.05 ps resolution.

Offset
------

With every device given its own 10 mV sigma threshold shift, the offset comes from the input
inverters and the input pair, whose thresholds set when each side starts to pull down. The
inverters see the mux's own edges (6 to 10 ps from 20 to 80 %), so 10 mV moves an edge by well
under half a picosecond. The regenerating devices carry a smaller weight, because the input
pair's current difference has already grown by the time they switch. Parallel devices lower the
offset only as the area they add, so no device here is split.

The flip with no mismatch (offset_nominal_ps) is the mux's own alignment, that is the difference
between ref_inj to cmp_ref through NAND_B and fb to cmp_fb through NAND_A2. The detector itself
adds almost nothing to it because its two halves are identical.

Bench
-----

benches/apd.py drives gc_apd as the loop does. ref enters gc_refbuf behind 200 ohm with 25 ps
(10 to 90 %) edges, and ref_inj drives gc_dco. gc_dco runs at the code nearest 4 GHz, found at
the corner from four bands at mid fine and a parabola through three fine codes of the band
chosen. Every code bit, selb and apw come through the kit's BUFx2 driver. The loads are those
of the loop: gc_div's fb input and clock pins, gc_obuf's input, gc_dly's input, the logic's
clock pin and the D pin of its flip-flop on early, with the block-to-block wires.

The ring is started once from the window held open and runs free for 6 ns. Every later run
restarts from the state of every node (.ic) at a saved point one ring period before a free-ring
fb rise late in that run, so it repeats none of the start-up. Each run opens the window (selb
falls 0.3 periods before the Nth fb rise and rises 0.375 periods after), arms gc_apd and places
the reference edge so that ref_inj's rise leads fb's Nth rise by the e_k wanted, both taken at
vdd/2 at the mux inputs. Each run lasts 1.5 ring periods. The edges of apw and selb are placed
from a first run by the delays of their own drivers, and e_k is measured in every run, because
ref_inj's delay moves by up to 0.6 ps with the edges around it. The next run is aimed by the
last run's miss.

The flip of each cell is found by bisection in e_k over +-3 ps until every open interval is
0.05 ps or narrower, in 14 runs at most (7 is usual). The span's ends are run only when the
bisection closes on one of them, and the search fails if the decision does not change inside
the span. A decision is clean when early ends at a rail and exactly the matching set line rose.
The search keeps the interval where the decisions are not a clean step (a dead band), narrows
both of its edges and takes its centre as the flip. Mismatch is placed on gc_apd's devices only,
with spice.seeded_copy and seeds 1 to 20. Four more runs at e_k = +-3 ps, with apw armed and
with apw held low, give the kickback and the time from set line to early. In the armed runs
early starts from the state opposite to the decision, so both of its edges are timed. Run it
with::

   signoff sim signoff/gullclock.toml apd --corner tt

The bench needs gc_dco and gc_refbuf in the signoff netlist beside gc_apd.

=========================  ===================================================================
Figure                     Meaning
=========================  ===================================================================
offset_ps                  worst absolute flip of the 20 seeds, the mux's alignment included
offset_nominal_ps          flip with no mismatch
offset_mismatch_ps         worst distance of a seed's flip from the nominal flip
ref_fall_ps, fb_fall_ps    20 to 80 % fall of cmp_ref and cmp_fb in the nominal run nearest
                           the flip
dead_band_ps               widest interval, over all searches, where the decision is not a
                           clean step
nonmonotonic_rounds        decisions that contradict the order of an earlier decision
kickback_ps                largest shift of a cmp_ref or cmp_fb edge between an armed and an
                           unarmed run at the same e_k
decision_ps                slowest set line after the later input edge, plus the slowest step
                           from set line to early
=========================  ===================================================================

Results
-------

The figures are from the schematic, apd bench, at each corner's own supply and temperature
(runs build/runs/apd/tt, ss and ff). The arbiter's figures are from the first loop's apd bench,
which drove both inputs with 45 ps edges.

=======================  ========  ========  ========  ===============  ======================
Figure                   tt        ss        ff        Limit            Arbiter (tt / ss / ff)
=======================  ========  ========  ========  ===============  ======================
offset_ps                0.886     1.194     1.068     2 (target 1.2)   2.19 / 2.67 / 1.85
offset_nominal_ps        -0.048    +0.392    -0.503                     -0.21 / -0.31 / -0.17
offset_mismatch_ps       0.838     1.170     0.565
ref_fall_ps              6.97      9.62      5.70
fb_fall_ps               6.90      8.98      6.16
dead_band_ps             0         0         0                          about 0.35 (tt)
nonmonotonic_rounds      0         0         0                          22 of 63 (tt)
kickback_ps              0.0017    0.0012    0.0022    0.1              0.027 / 0.071 / 0.028
decision_ps              59        85        46        1000             66 / 89 / 52
=======================  ========  ========  ========  ===============  ======================

The detector meets the 2 ps row at every corner, and the 1.2 ps design target with 0.006 ps to
spare at ss. Because the two halves of gc_apd are identical, the flip with no mismatch comes from
the mux. At ff, cmp_fb follows fb by 0.44 ps more than cmp_ref follows ref_inj, and at the flip
the two cmp edges cross vdd/2 within 0.06 ps of each other. At ss, cmp_ref falls in 9.6 ps and
cmp_fb in 9.0 ps, so the detector flips with cmp_fb 0.2 ps behind cmp_ref at vdd/2. This part
(-0.50 ps at ff, +0.39 ps at ss) belongs to gc_dco and gc_refbuf, whose reference replica is
tuned at tt, and it adds to the mismatch offset in the worst seed.

The bench ran with two ngspice processes on a shared machine in 11.6, 12.3 and 13.3 minutes
at tt, ss and ff, most of it in the seed searches, which share the four processes it is allowed
in CI.
