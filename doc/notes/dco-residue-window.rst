Mux residue read from settled plates
====================================

The mux residue is the ref_inj to mx delay of the injected edge less the fb to mx delay of the
free-running edges, taken in one window run of the dco bench. It is only meaningful when both
delays are taken with the ring in the same state.

Cause of the former residue
---------------------------

The ring starts from its operating point with mx low, so the band plates on mx start at 0 V
and relax to their running level with the pull-down's time constant of about 0.5 ns. The
former window opened on the first fb edge after 1.2 ns and averaged the free delays from three
periods after the start. Over those cycles the fb to mx delay was still falling, while the
injected edge saw the later, shorter delay, so the residue read the relaxation.

The free delays of the new window run at tt, 100 C (band 8, fine 1879, schematic, run folder
build/runs/dco/new_tt100) show the relaxation:

=================== ================
fb edge (ns)        fb to mx (ps)
=================== ================
0.32                58.99
0.84                53.61
1.34                51.35
1.84                50.83
2.34                50.74
2.84 to 3.58        50.73
=================== ================

Taken with the former rule from the same run, the residue is -0.71 ps. Taken from the last
four cycles, it is -0.26 ps.

Fix
---

The window now opens on the first fb edge after 3.7 ns, when the plates have settled within
0.01 ps of delay, and the free delays are averaged over the four fb edges just before it. The
point run of the 4 GHz code ends at 3 ns, so the bench carries its last four periods on to
place the window. Where the reference edge then lands more than 0.25 ps from the ring's own
edge, the window run is repeated once, moved by that offset, and the run nearer the edge is
kept, because the residue moves by about a fifth of the offset.

ref_inj now comes from gc_refbuf itself, driven through 200 ohm by a 25 ps (10 to 90 %) edge
on ref as in the apd bench, in place of a copy of inv3 whose input edge was set to give fb's
rise time. Both changes were made together, so the figures below do not separate them.

=============================== =============================== ==============================
Run (schematic, tt, 100 C)      Former bench                    Present bench
=============================== =============================== ==============================
run folder                      build/runs/dco/base_tt100       build/runs/dco/new_tt100
window fb edge (ns)             1.32                            3.83
reference offset (ps)           0.03                            0.40
ref_inj rise, window (ps)       20.91                           19.24
residue_ps                      -1.707                          -0.265
=============================== =============================== ==============================
