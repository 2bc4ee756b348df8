Balance of the model against the transistor loop
================================================

In MDLL mode the bang-bang detector balances where fb_div leads ref_dly by its own flip, and with
trim held that point fixes e_k at rest. The agree bench computes this point twice from block
decks, once for each loop, and then reads where each loop really rests (doc/notes/agree-bench.rst).

The transistor loop's trim comes from the balance deck (``loop.bbpd_flip``), which now launches
fb_div through a copy of gc_div's own output stage, and from gc_div's fb to fb_div delay on the
free top level. The loop rests close to that point: e_k at rest was -0.19 ps at tt and +0.61 ps
at ss where the bench aimed at 0 (schematic, build/runs/agree/w2_tt and w2_ss). With the ideal
20 ps fb_div ramp the same bench found about 1 ps, which cost ten to fourteen edges of rest. A
copy of the output stage driven from fb_div_pre, with fb_nn held high, gave a flip of 47.02 ps at
tt and trim 256, against 47.17 ps from the loop bench's copy (build/runs/agree/flips_tt), so the
two copies agree within 0.15 ps.

The model's balance lies far from it. The model places the flip at ref_path_ps + dly(trim) -
bbpd_offset_ps of fb_div's lead on ref_inj, and the divider's delay at div_delay_ps from the
window run. The table gives both against the transistor loop's own figures, at trim 256, from
the parameter files of the same runs (model fitted at the corner, schematic).

==================================== ======== ========
Figure                               tt       ss
==================================== ======== ========
flip, model's parameters (ps)        42.74    52.16
flip, balance deck (ps)              47.17    58.18
divider delay, window run (ps)       43.78    63.49
divider delay, free top level (ps)   42.45    61.79
trim, model                          266      347
trim, transistor loop                211      285
balance_trim_codes                   -55      -62
==================================== ======== ========

The flip accounts for 4.4 ps at tt and 6.0 ps at ss, and the divider's delay for 1.3 and 1.7 ps.
Together they put the model's trim 55 and 62 codes (5.8 and 7.7 ps of delay line) from the
transistor loop's, more than the 10 % of the line (51 codes) that the trim_margin row keeps at
either end, so the model cannot show where the transistor loop's trim settles. The model's
bbpd_offset_ps and ref_path_ps come from the model bench's own detector and delay-line decks,
and the cause of the difference between those decks and the balance deck has not been traced.

The model's mux residue also disagrees with the loop. With the model's residue (+0.16 ps at tt,
+0.91 ps at ss) and carry, the loop would rest 0.5 and 3 codes below the free ring's 4 GHz code,
where the transistor loop rested 2.5 and 3.5 codes above it.

The 20-edge agree bench starts the transistor run 1.3 ps of N periods above the free ring's
4 GHz code for this reason. Its runs (schematic, model fitted at the corner) rested at these
points, with e_k at rest on transistors the mean of the two edges before the frequency step and
in the model the mean of its last 24 cycles:

====================================== =========== =========== ===========
Figure                                 tt          ss          ff
====================================== =========== =========== ===========
run (build/runs/agree3/)               tt2         ss2         ff2
rest fine less the free ring's code    +2.5        +3.6        +5.6
rest fine less the residue's code      +3.0        +6.6        +3.7
e_k at rest, transistors (ps)          -0.20       +0.61       -0.12
e_k at rest, model (ps)                +0.10       +0.09       -0.04
balance_e_k_ps                         -0.30       +0.52       -0.08
balance_trim_codes                     -55         -62         -42
====================================== =========== =========== ===========

The transistor's rest level comes from two edges of a limit cycle that spans up to 0.7 ps at
ss, so balance_e_k_ps moves by up to half that swing with the point of the cycle at which the
rest edges fall. The 19-edge run at ss (build/runs/agree3/ss) rested at the top of its cycle,
+0.73 ps against the model's +0.09 ps, which gave +0.64 ps.

With gc_bbpd's hysteresis in the model (attempt 3, doc/notes/agree-bench.rst), the model's
limit cycle calls three alike as the transistor loop's does, and its mean rest at ss moved from
+0.09 to -0.03 ps. The runs of the bench as committed (schematic against the model
fitted at the corner, run folders under build/runs/agree4/) gave:

====================================== =========== =========== ===========
Figure                                 tt          ss          ff
====================================== =========== =========== ===========
run                                    tt1         ss1         ff1
e_k at rest, transistors (ps)          -0.20       +0.61       -0.12
e_k at rest, model (ps)                +0.05       -0.03       +0.03
balance_e_k_ps                         -0.25       +0.64       -0.15
balance_trim_codes                     -54         -62         -42
rest fine less the free ring's code    +2.8        +3.6        +5.6
====================================== =========== =========== ===========

At ss the transistor run is the CI run's edge for edge, so the change of +0.12 ps there is the
model's alone. Read at the same state of the two limit cycles, the mean of the two edges before
the step in the model run that the bench picks for the frequency step (the same decisions and
fine as the transistor run's), the model rests at +0.06 ps at ss, so the transistor loop's
balance still lies 0.55 ps above the model's where both stand at the same point of their
cycles. At tt and ff that reading gives +0.05 and -0.10 ps (re-read with the hysteresis from
the CI runs' responses, build/runs/agree4/study). The transistor loop's trim is placed from the
balance deck and the free top level's divider delay, and at ss that placement is about half a
picosecond short. Its cause, like the trim offset's, has not been traced.
