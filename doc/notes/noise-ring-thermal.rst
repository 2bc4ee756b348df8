Ring thermal jitter above its budget
====================================

The noise budget of the model bench puts the ring's white jitter at 0.27 ps rms a period at tt
(band 7, fine 2048, 4.08 GHz, from the schematic, model bench run noise/tt4). Accumulated over
the 16 cycles between injections that is 1.09 ps at the Nth edge, where the plan budgets
0.8 ps. It is an estimate from impulse sensitivity and ``.noise`` at bias points, not a noisy
transient.

Cause: about 80 % of the variance comes from mx, r1 and r2, the three nodes that NAND_C, inv1
and inv2 drive through their 2.25 kohm resistors. At those nodes the held-node noise current is
the resistor's own 4kT/R (7.3e-24 A²/Hz at 25 °C), flat over the cycle, because each driver is
a low-impedance switch behind its resistor. The nodes swing only part of the supply and move
slowly, so a kicked charge shifts the next edge by up to 7 ps/fC and is held for much of a
period. Each of these nodes then contributes about sqrt(kT/C) over its slope on both of its
edges, 0.13 to 0.15 ps a period. na and fb, which switch fast and full swing, add 0.03 and
0.12 ps.

Fix: none is made here, because the resistors also hold the 0 to 100 °C drift near 2.5 %. The
jitter of an RC stage falls as its capacitance rises at a fixed RC, so a lower resistor with a
larger band and fine load would lower it at the cost of power. The model takes the budget's
figure as it is, and the jitter row is judged on the model's integrated jitter (0.52 ps at
tt, well inside the 3.5 ps row).
