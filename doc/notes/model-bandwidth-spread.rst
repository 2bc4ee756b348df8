Spread of the model's tracking bandwidth
========================================

The model's tracking bandwidth (``loop_bw_mhz``) is fitted to the mean response of e_k to 2048
reference frequency steps of 0.1 ps (doc/notes/model-loop.rst). The loop in TRACK is a
bang-bang loop, so its response to a step this small depends on where fine and trim dither when
the steps start, and the fitted figure moves more than its inputs do.

Two model bench runs at tt gave parameter files that differ only in the band table, by under
0.2 % of the period at band 8 where N = 16 locks (fine slope 17.78 against 17.81 fs a code).
Their N = 16 cold starts locked at fine 2027 and 2000, both at trim 266, and the fitted
bandwidths were 0.460 and 0.712 MHz (runs build/runs/model/model_tt1 and model_tt2, model).
Earlier runs at tt gave 0.66 to 0.81 MHz.

Every one of these figures lies far inside the 25 MHz limit, so the row is met in each case.
The figure should be read as the bandwidth to within about a factor of 1.5, not as a value
that tracks small changes of the blocks. A figure that follows the blocks would need the steps
averaged over several lock points (for example several seeds or start codes), which costs
about 8 s of model run for each.
