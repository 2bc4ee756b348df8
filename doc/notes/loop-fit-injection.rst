Settling ring fitted without injection
======================================

The loop bench fits the behavioural ring of its settling run to the whole top level running
free with injection off (period and fine slope at the preset, fb to fb_div delay, ref_inj delay).
The settling run then locks with e_k within 0.35 ps at tt. Started from those settled codes,
the transistor run injects every cycle and shows e_k of 13.3 ps at tt (26.0 at ss, 17.4 at ff),
a period error of 17.4 ps and a spur of -25.6 dBc at tt. The ring with injection on runs about
0.8 ps a period away from the free ring of the fit, or the injected edge's own path differs from
the fitted delay by that much over the cycle; the ten-cycle run cannot tell which, and the fine
loop moves only 1/8 LSB a cycle, so it removes almost none of the 13 ps in 12 cycles.

The fix is to fit the settling ring to a transistor run with injection on: a short aligned run
at the presets gives e_k directly, and the behavioural ring takes its period from it. Until
then the period-error and spur rows stand in the pending list with these figures.
