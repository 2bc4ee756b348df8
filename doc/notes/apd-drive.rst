Slow bench edges at ss
======================

The first apd bench drove both inputs from a fixed inverter chain with fixed loads. At ss
(0.665 V, 100 C) the edges at the detector were 70 to 95 ps (20-80 %), the 125 ps fb pulse no longer
reached full swing, and an earlier pulse left fb ahead of ref when it should have been behind. No
decision was written in the kickback deck, so the bench failed.

The ring keeps its period at every corner, so its edges stay near 45 ps. The bench now measures the
edge once per corner with ten fixed loads on the driver output and uses the load nearest 45 ps
(20-80 %). The driver output load chosen is 2 fF at ss, 4 fF at tt and 6 fF at ff.

This fix was later found to be wrong in principle. The ring's edges reach the detector through the
mux gates in 7 to 10 ps (20 to 80 %), not 45 ps, and the bench now drives gc_apd from gc_refbuf
and gc_dco themselves (doc/notes/apd-strongarm.rst).
