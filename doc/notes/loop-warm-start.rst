Warm start with a phase error
=============================

A warm start from the presets does not lock at tt and ss when the reference edge comes long
before the ring's own Nth edge. The loop settles into a mode where each injection window opens
hundreds of picoseconds after its reference edge and passes the reference's level, so the ring
is never restarted on the edge, and some reference cycles hold 15 or 17 out edges. Nine attempts
at the mux did not mend it without losing another row, so the loop bench's three warm-start
rows stay on signoff/pending.

Cause
-----

gc_div opens the window 47 to 61 ps after fb falls (ff to ss), only 65 to 81 ps ahead of the
ring's own Nth rise, because NAND_A may only be blocked while fb is low. NAND_B then passes
ref_inj's level. A reference edge that came before the opening is taken at the opening, which
the ring times, and the bang-bang loop has no way out of that mode: with injection on, fine
moves by its integrator alone. A reference edge that lands at the opening itself gives mx a
low time of a few tens of picoseconds, which fb does not follow, so gc_div neither counts the
edge nor closes the window, and the ring waits for the next reference edge.

The loop bench's locked run starts in lock and its settling run injects on every reference
edge, so neither could show this.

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

Schematic, build/runs/warm, 0.5 ps, the loop bench's presets (band 7, 0 and 23, fine 2363,
2470 and 2216, trim 206, 281 and 110 at tt, ss and ff).

=======  ==============  ===============  ===========================================
Corner   Edge errors     Follow errors    Injected edge after ref_inj
=======  ==============  ===============  ===========================================
tt       1               10               767 to 890 ps, a cycle of 17 edges
ss       2               10               1132 to 1528 ps, two cycles of 15 edges
ff       0               0                5.4 ps, spur -50.7 dBc
=======  ==============  ===============  ===========================================

With the reference's first edge at 1 ns instead and the ring at the phase that power-up gives,
the same presets met the edge and follow counts at every corner, with a spur of -36.7, -48.7
and -33.0 dBc over cycles 4 to 13 while e_k still rang (base_tt, base_ss and base_ff). At the presets of an
earlier run (band 9, fine 1755 at tt, where the ring runs 251 ps, and band 1, fine 1932 at
ss), the tt run stalled the ring for a whole reference cycle every third cycle and the ss run
took the level in every cycle (issue_tt and issue_ss).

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

#. A latch enable whose set stack holds selb, ref_late (ref_inj behind four inverters, 61, 95
   and 41 ps at tt, ss and ff) and mx through two inverters of its own, so ena rose one gate
   after selb and met div_sel_window (0.168, 0.139 and 0.171). The warm rows were met at tt and
   ff, with locked spurs of -53.6 to -61.7 dBc, but not at ss (6 and 9 errors), where the cycle
   after a hold runs about 47 ps long and the next reference, taken soon after mx falls, cuts
   fb's pulse (schematic, build/runs/a9). Its clean-clone run (commit 9f3eb43) failed: the apd bench
   stopped at tt at its first time point, and the model's carry-lock case failed at tt with the
   window's open taken from ena. The change was taken back.

A mend needs an enable that rises within one gate of selb, as sel does, yet passes a level only
once mx has been low for most of a half period, and a ring whose first periods after a held
cycle stay within the window's lead. The arm's decision would have to be made before the
window opens, and the plates' settling after a hold is the same memory that the memoryless
fine cells (fine-cells on the pending list) are to remove.
