Time-step failures in the dco bench
===================================

With a 2 ps maximum step, about one run in ten stopped with "Timestep too small" at random codes,
with the trouble reported on vdd or selb. Changing the supply resistance, the code-line
resistance or the integration method moved the failures to other codes but did not remove them.
A 1 ps maximum step gave no failure in several hundred runs at every corner, so every deck in
the bench uses 1 ps. The code lines are driven straight from sources, because a 1 kohm logic
output resistance on them made the failures more frequent.

The frequency depends on the step. At tt, band 6, mid-code, a 2 ps step gave 0.09 % less than a
0.25 ps step, and a 1 ps step 0.025 % less. A bench that looks for the 4 GHz code must use the same
1 ps step as the run that relies on it.
