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

=========================== ========================== ========================== ==========================
Run (schematic, tt, 100 C)  Former bench               Present, first window      Present, window moved
=========================== ========================== ========================== ==========================
run folder                  build/runs/dco/base_tt100  build/runs/dco/new_tt100   build/runs/dco/final_tt100
window fb edge (ns)         1.32                       3.83                       3.83
reference offset (ps)       0.03                       0.40                       -0.00
ref_inj rise, window (ps)   20.91                      19.24                      19.24
residue_ps                  -1.707                     -0.265                     -0.325
=========================== ========================== ========================== ==========================

The run in new_tt100 was made before the window was moved onto the ring's edge. Moving it by
0.40 ps moved the residue by 0.06 ps.

Residue and rise times at every corner
--------------------------------------

With the plates settled, the residue follows the rise time of ref_inj against fb's. gc_refbuf's
replica of r2 has a fixed load, tuned to band 8 at tt, while the band in use and its load on r2
move with the corner. The figures are from the schematic, one run of the dco bench at each
corner and temperature end (run folders build/runs/dco/new_tt0, final_tt100, new_ss0,
new_ss100, new_ff0 and new_ff100).

=========== ====== ========== ============ ============== ========= ==============
Run         Band   fb rise    ref_inj rise ref_inj less   residue   compare skew
                   (ps)       (ps)         fb (%)         (ps)      (ps)
=========== ====== ========== ============ ============== ========= ==============
tt, 0 C     8      17.81      15.93        -10.6          -0.433    -0.199
tt, 100 C   8      21.10      19.24        -8.8           -0.325    -0.129
ss, 0 C     1      21.21      21.75        +2.6           -0.167    +0.049
ss, 100 C   1      24.65      25.39        +3.0           -0.064    +0.069
ff, 0 C     24     15.04      11.60        -22.8          -0.682    -0.350
ff, 100 C   22     18.41      13.97        -24.1          -0.593    -0.299
=========== ====== ========== ============ ============== ========= ==============

fb rise is the mean 20 to 80 % rise of the free-running fb at the 4 GHz code, ref_inj rise is
the injected edge in the window run. ref_inj is faster than fb by more than 5 % at tt and ff,
and there the residue misses its 0.3 ps at both tt and both ff ends. Over the six runs the
residue grows more negative by about 0.02 ps for each percent that ref_inj is faster than fb,
because the faster edge switches the mux's gate sooner after mid-supply. The residue row needs a
replica in gc_refbuf that follows the band in use (or a band whose r2 load matches the
replica at every corner), which lies outside the bench.
