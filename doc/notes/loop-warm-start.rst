Warm start with a phase error
=============================

gc_dco's reference enable (ena) lets the loop lock from a warm start whose reference edge comes
long before the ring's own Nth edge. The first window refuses that reference, the ring waits in
the window and restarts on the next reference edge, and the loop locks from there at tt and ff.
At ss it still does not: the cycle after the hold runs long while the plates under the ring
settle, the next reference edge is taken too soon after mx falls, and fb's pulse is cut, so the
ss figures of the loop bench's three warm-start rows stay on signoff/pending.

Cause
-----

gc_div opens the window 47 to 61 ps after fb falls (ff to ss), only 65 to 81 ps ahead of the
ring's own Nth rise, because NAND_A may only be blocked while fb is low. NAND_B, enabled by sel,
then passed ref_inj's level. A reference edge that came before the opening was taken at the
opening, which the ring times, and the bang-bang loop had no way out of that mode: with
injection on, fine moves by its integrator alone. A reference edge that landed at the opening
itself gave mx a low time of a few tens of picoseconds, which fb did not follow, so gc_div
neither counted the edge nor closed the window, and the ring waited for the next reference
edge.

The loop bench's locked run starts in lock and its settling run injects on every reference
edge, so neither could show this.

Fix
---

NAND_B now takes its own enable, ena, in place of sel (see the DCO note). ena rises one gate
after selb falls, but only once mx has fallen in that cycle and only while ref_late, ref_inj
behind four inverters (61, 95 and 41 ps at tt, ss and ff), is low. A reference edge that came
more than ref_late's delay before that is refused, and the ring restarts on the next one. A
later one that is already high is taken once mx is low, about 40 ps ahead of the ring's own
edge. mx reaches ena through two inverters of its own whose load is the same in every part of
the reference cycle, so neither ck nor the ring moves with ref_late.

At ss, after a hold of a reference period, the ring runs about 47 ps long over the next cycle.
The next reference edge then rises just before selb falls, is taken one gate later, and leaves
mx low for only about 65 ps. fb's high pulse shrinks to about 17 ps, gc_div's close waits for
fb_p, and the ring is held about 170 ps in the window. Each such cycle ends about 41 ps later
against the reference, until the reference is refused again. These figures come from a run of
an earlier form of the enable with probes on mx (build/runs/a9/d3_ss), and the present form
repeats the pattern (v4_loop_ss). A clean take at ss needs mx low for most of a half period,
which would put ena within T/8 of the Nth fb rise at the fastest code. A shorter memory after a
hold needs plates that do not float, which the memoryless fine cells (fine-cells on the pending
list) give the fine DAC but not the bands.

Bench
-----

The loop bench runs the whole top level (schematic, logic co-simulated) beside its settling
run. The supply ramps from 0 in 0.1 ns with no initial condition, rst falls at 0.9 ns, and
gc_ctrl starts at INJECT from the loop's presets. A first run with the reference held off
gives the ring's own Nth edges after power-up, and the reference is placed so that each
ref_inj rise comes 1 ns before one of them. After six reference cycles, ten are judged.

=====================  ======================================================================
Row                    Judged on the ten cycles
=====================  ======================================================================
loop_warm_edges        cycles without exactly N out rises, counted from a quarter ring period
                       before each ref_inj rise (at most 0)
loop_warm_follow       cycles where cmp_ref does not fall exactly once, within 20 ps of
                       ref_inj's rise (at most 0); NAND_B takes 5.4 to 8.8 ps in lock
loop_warm_spur         output spur at 250 MHz offset, only where every cycle holds N edges
                       (at most -35 dBc)
=====================  ======================================================================

The bench runs at 1 ps. On the circuit as it stands, runs at 0.5 and 1 ps gave the same counts
at tt, follow delays within 3 ps, and a spur of -50.7 and -52.7 dBc at ff
(build/runs/warm/b_tt, b1_tt, b_ff and b1_ff).

Results
-------

Schematic, loop bench at a 1 ps step, with the presets that the bench finds for the present
circuit (build/runs/a9/v5_loop_tt, v4_loop_ss and v4_loop_ff; the ss and ff runs predate the
one-fin keeper, the last change).

=======  ==============  ===============  ==========================  ===========
Corner   Edge errors     Follow errors    Injected edge after ref_inj Spur
=======  ==============  ===============  ==========================  ===========
tt       0               0                6.7 to 6.8 ps               -53.9 dBc
ss       6               9                8.9 to 112 ps, one hold     none
ff       0               0                5.4 ps                      -50.4 dBc
=======  ==============  ===============  ==========================  ===========

Before the enable, the CI run of commit f30998a gave 1, 2 and 0 edge errors and 10, 10 and 0
follow errors at tt, ss and ff. The locked run keeps its figures: period error 0.82, 0.90 and
0.45 ps and spur -53.6, -61.7 and -58.5 dBc at tt, ss and ff.

Attempts
--------

Every attempt kept NAND_B's pin A on ref_inj and gave it an enable (ena) in place of sel, with
a copy of the new load on fb. The runs are in build/runs/warm and build/runs/warm_arm,
warm_arm5 to warm_arm8. Attempts 7 and 8 ran their warm start at 1 ps.

#. An arm, an OAI21 on selb, ref_inj and its own output, set while ref_inj is low in the
   window, with ena = NOR(selb, armn). A reference that is high at the opening is refused and
   the ring waits for the next one. At ss the loop then alternated a held cycle with an
   injected one (0 and 16 edges, arm1_ss, and at the earlier presets at tt and ss). After a
   hold of a reference period the first ring period runs 36 to 43 ps long and the whole cycle
   about 80 ps long at ss, as the plates under the ring settle, so the next reference edge
   again came before the opening.
#. The arm takes ref_late, ref_inj behind four one-fin inverters (58, 94 and 37 ps at tt, ss
   and ff), so a reference that rose less than that before the opening is taken when ena
   rises (23, 30 and 19 ps after selb falls). At the power-up phase with the loop's presets
   every cycle met the edge and follow counts, but at the earlier tt presets the loop still
   lost and gained edges in four of ten cycles (arm2i_tt). A level taken 23 ps after selb
   falls at tt makes mx rise before fb's own rise, 74 ps after selb, so fb's pulse is cut.
#. The arm also waits for r1 to rise. ena then rose only 9 to 19 ps before fb's Nth rise (51
   ps from r1 at ss), so at ss an early reference was taken at the ring's own time in every
   cycle (cmp_ref 85 to 92 ps after ref_inj, a3_ss).
#. The arm waits for ck to fall instead. Every run met loop_warm_edges and loop_warm_follow
   (a4_tt, a4_ss, a4_ff, a4i_tt and a4i_ss): the refused window held the ring once, the next
   window took the level about 40 ps ahead of the ring's edge, and e_k came within 10 ps of
   its rest within three cycles. The spur over the judged cycles (-30.5 to -32.0 dBc) came
   from presets found for the circuit before the change, at which the ring ran 0.4 ps a
   period long, and was not rerun with presets of its own. The dco bench at tt kept its
   residue (-0.432 ps) and had no runts. But ena rose
   only 16 and 7.7 ps before fb's Nth rise at the div bench's fastest code, 0.075 and 0.038
   of a period at tt and ss against div_sel_window's 0.125, and the apd bench stopped at its
   first operating point.
#. The arm as an AOI on sel and ckb let the apd bench pass at tt, but ena still rose 0.072
   and 0.022 of a period before fb's rise at tt and ss. Its warm runs were stopped before
   their end.
#. The arm on ck_early_n, one stage after mxd, left ena 6.6 ps before fb's rise at ss (0.032
   of a period): ena rose 36 ps after selb, the depth of sel, the arm and the NOR.

#. Two arms: a latch that follows ref_inj while the window is shut enables NAND_B one gate
   after selb falls when the reference was low at the opening, and the arm of attempt 6 takes
   over when it was high. The div bench met div_sel_window at ss (0.129 against 0.125, where
   the circuit as it stands gives 0.141), and the apd bench passed at tt. But the loop fell
   into a repeating pattern of a held cycle and a cycle of 15 edges at tt (a7_tt, and a7i_tt
   at the earlier presets), and lost edges in eight of ten cycles at ss (a7_ss). The cycles of
   15 edges followed levels taken by the slow arm (cmp_ref 27 ps after ref_inj at tt and 40 to
   79 ps at ss).
#. As attempt 7, with the slow arm of attempt 4 (ck). div_sel_window was 0.132 at ss, but the
   apd bench stopped at its first operating point again, and at the earlier tt presets the
   loop still alternated 16, 15 and 1 edges (a8i_tt), and with the loop's presets it lost
   edges in six of ten cycles at tt and three at ff (a8_tt, a8_ff), while ss met both rows
   (a8_ss, a8i_ss).
   A reference that arrives just after the opening meets the fast enable with mx still
   falling, as in the circuit as it stands.

#. The present enable, reached in four steps (build/runs/a9). The arm's decision is made before
   selb falls wherever mx has fallen by then, so ena is a latch whose set stack holds selb
   itself and rises one gate after it. Taken from ckb through a NAND2 it met the warm rows at
   tt, ss and ff (w_tt, w_ss, w_ff, wi_tt and v2_loop_*), but it missed div_sel_window until
   ckb was made 12/12 fins, and the locked run's spur fell to -31.6 / -32.3 / -30.0 dBc: ckb
   carried the NAND2 only while ref_late_n was high, so ck, and out, moved 3 ps at that edge
   of every reference cycle. A tap of its own (mxb) moved the ring instead, by 0.17 ps a period
   for half of each reference cycle (spur -44.7 / -44.8 / -43.5 dBc, v3_loop_*), and its faster
   set made ss fall into the pattern above. With ref_late in the set stack and mx's inverters
   loaded alike all cycle, the half-cycle step is gone (build/runs/a9/locked_v3 and locked_v4,
   22 and 30 ns of the locked deck at tt). The last change replaced the enable's hold-low
   stack, whose inner node floated at the operating point and stopped the loop bench's band 7
   deck at tt, with a one-fin keeper.

The first eight attempts show that an enable needs the arm's decision made before the window
opens. The ninth shows that at ss the plates' settling after a hold is larger than the early
reference that the window can take cleanly.
