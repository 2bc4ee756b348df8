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
the corner from two bands at mid fine and a chord through two fine codes of the band chosen
(doc/notes/apd-bench-time.rst). Every code bit, selb and apw come through the kit's BUFx2
driver. The loads are those of the loop: gc_div's fb input and clock pins, gc_obuf's input,
gc_dly's input, the logic's clock pin and the D pin of its flip-flop on early, with the
block-to-block wires.

The ring is started once from the window held open and runs free for 2.6 ns. A probe run
restarts from the state of every node (.ic) at a saved point one ring period before a free-ring
fb rise after 2 ns, opens the window (selb falls 0.3 periods before the Nth fb rise and rises
0.375 periods after), arms gc_apd (apw rises 0.65 periods before and falls 0.36 periods after)
and places the edges of apw and selb by the delays of their own drivers. A second run from the
same point raises apw, opens the window and stops just before the earliest reference edge that
a search can ask for. Every search run restarts from that armed state, places the reference edge
so that ref_inj's rise leads fb's Nth rise by the e_k wanted (both at vdd/2 at the mux inputs),
and ends half a ring period after the Nth fb rise. e_k is measured in every run, because
ref_inj's delay moves by up to 0.6 ps with the edges around it, and the next run is aimed by the
last run's miss.

Each search runs until a clean 0 and a clean 1 lie within 0.05 ps of each other, in 12 runs at
most, and takes the centre of that interval as the flip. It aims each run at the flip that it
reads from the latch's differential voltage (outf - outr) a fixed time after the compared edges,
and falls back to bisection in a dead band. It fails if the decision does not change within
±3 ps. A decision is clean when early ends at a rail and exactly the matching set line rose. The
search keeps the interval where the decisions are not a clean step (a dead band), narrows both of
its edges and takes its centre as the flip. Mismatch is placed on gc_apd's devices only, with
spice.seeded_copy and seeds 1 to 20, and the seeds start from the nominal flip. Four more runs
from the start-up snapshot at e_k = +-3 ps, with apw armed and with apw held low, give the
kickback and the time from set line to early. In the armed runs early starts from the state
opposite to the decision, so both of its edges are timed. Run it with::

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
(runs build/runs/apdb/v2/tt, ss and ff). The arbiter's figures are from the first loop's apd
bench, which drove both inputs with 45 ps edges.

=======================  ========  ========  ========  ===============  ======================
Figure                   tt        ss        ff        Limit            Arbiter (tt / ss / ff)
=======================  ========  ========  ========  ===============  ======================
offset_ps                0.975     0.991     0.975     2 (target 1.2)   2.19 / 2.67 / 1.85
offset_nominal_ps        -0.167    +0.200    -0.406                     -0.21 / -0.31 / -0.17
offset_mismatch_ps       0.808     1.150     0.568
ref_fall_ps              7.00      9.63      5.73
fb_fall_ps               7.07      9.23      6.06
dead_band_ps             0         0         0                          about 0.35 (tt)
nonmonotonic_rounds      0         0         0                          22 of 63 (tt)
kickback_ps              0.0011    0.0014    0.0037    0.1              0.027 / 0.071 / 0.028
decision_ps              63        95        43        1000             66 / 89 / 52
=======================  ========  ========  ========  ===============  ======================

The detector meets the 2 ps row and the 1.2 ps design target at every corner. Because the two
halves of gc_apd are identical, the flip with no mismatch comes from the mux and the reference
path, that is from gc_dco and gc_refbuf, whose reference replica is tuned at tt. It is largest
at ff (-0.41 ps), it depends on the ring code (doc/notes/apd-bench-time.rst), and it adds to
the mismatch offset in the worst seed.

The bench runs with one ngspice process in 5.0, 4.9 and 5.0 CPU minutes at tt, ss and ff
(doc/notes/apd-bench-time.rst).
