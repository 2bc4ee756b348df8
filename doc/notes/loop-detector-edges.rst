The detectors decide on the shape of their input edges
======================================================

With the settling ring fitted to a transistor run with injection on, the settling run rested
with e_k within 0.15 ps at tt, but the transistor runs started from its codes did not rest:
at the settled codes apd_early stayed 0 and bb_early 1 in every cycle, and with fine 10 LSB
higher (e_k about +1.8 ps) apd_early still said 0. Both detectors flipped elsewhere on the
transistor edges than on the settling run's straight ramps.

Cause, found by replaying one injection of the transistor run at tt into gc_apd alone from
ideal sources (its own ref_inj, fb and apw): the detector flips at e_k = +2.41 ps. With fb
drawn as a straight ramp through the same mid-swing time it flips at -0.41 ps (the free
ring's 27.5 ps ramp) or +0.81 ps (the Nth edge's own 20.9 ps ramp). The Nth fb edge is not
like the others: NAND_A's select input is low in the window, so fb carries less Miller load
and rises in 12.5 ps (20 to 80 %) against 16.5 ps, with a slow foot. gc_apd's input stages
switch low on the edge, so they see the foot, and the detector's flip moves with the shape of
fb against that of ref_inj. The same replay of ref_dly and fb_div into gc_bbpd moves its flip
by 0.29 ps. In the free-running paths run, fb_div also follows fb by 31.08 ps, and with
injection on by 30.13 ps; apw leads the Nth edge by 162.6 ps and falls 89.0 ps after it.

The reference path differs too: at the same trim code, ref_dly follows ref_inj by 29.51 ps
on the top level with injection on and by 27.94 ps in the settling run's circuit at tt (43.96
against 40.85 ps at ss, 20.89 against 19.64 ps at ff). The settling run has gc_refbuf and
gc_dly as transistors, but NAND_B's pin is only a static load there, and it takes time steps
of 4 to 6 ps; which of the two gives the difference has not been separated.

Fix in the loop bench: the injection fit takes the divider's delay, apw's timing and the Nth
edge's ramp from the transistor run with injection on; a replay of one of its injections into
each detector, on the transistor edges and on the settling run's straight edges, gives each
detector's shift; the behavioural ring presents fb to gc_apd earlier by the APD's shift, and
fb_div later or earlier by the bang-bang detector's and by the reference path's difference
(measured at the injection fit's trim code in both circuits), so that the settling run rests
where the transistor loop would. The trim preset takes the same shifts.

What it means for the design: at rest the realignment holds e_k where gc_apd flips on the real
edges, about +2.4 ps at tt, and not at zero. That is a systematic offset of the detector in
the loop, separate from its mismatch offset in the apd bench, and it reaches the period error.
Edges of the same shape at both detector inputs (a replica of NAND_A's gated load on ref_inj,
or input stages that switch at mid-swing) would remove it; that is not built, and the period
error row stays in signoff/pending with the figure that the loop bench prints.

Every figure here is from the schematic: the loop bench's injection fit and transistor runs at
the corner named, and replays of those runs into each detector alone.
