gullclock datasheet
===================

gullclock multiplies a 250 MHz reference by N = 14 to 19 into a 3.5 to 4.75 GHz transmit clock
on ASAP7 at 0.7 V ±5 % over 0 to 100 °C. Every figure below comes from a simulation of the
schematic with estimated wire loads (0.15 fF on every local net, four times that on every net
between blocks); nothing is drawn or extracted. Each figure names the bench and corner that
made it. A bench is run with ``signoff sim signoff/gullclock.toml BENCH --corner CORNER``.

Closed loop
-----------

The loop bench runs the two-run form (see Run time below). It finds its presets at the corner,
then fits the settling run to a 10-cycle transistor run with injection on at those presets:
the ring's period there, the divider's delay, apw's timing and the Nth fb edge's ramp, and each
detector's flip on the transistor edges against its flip on the settling run's straight edges
(doc/notes/loop-detector-edges.rst). The settling run has that behavioural ring and divider,
with the reference buffer, delay line and both detectors as transistors and the logic
co-simulated, and an assumed 0.3 ps rms of jitter on each Nth edge of its ring
(doc/notes/loop-settle-jitter.rst). It starts in TRACK with fine 10 LSB and trim 8 codes off
the presets, and runs until trim settles and a window of 16 reference cycles is complete. Two
transistor runs of 14 reference cycles then start in lock from the settled codes, one with them
as they are and one with fine 20 LSB and trim 8 codes off, every block as transistors and the
logic co-simulated and no jitter; the first four cycles are skipped and ten are judged.

===============================  ==========  ==========  ==========  ==========  =================
Figure                           tt          ss          ff          Limit       Run
===============================  ==========  ==========  ==========  ==========  =================
locked                           1           1           1           1           settling and
                                                                                 transistor runs
settled after (reference cycles) 187         222         430                     settling run
trim, settled (code)             199         234         109                     settling run
trim margin                      38.9 %      45.8 %      21.3 %      ≥ 10 %      settling run
worst e_k in the window          2.71 ps     3.83 ps     1.80 ps     < T/8       settling run
worst e_k                        2.01 ps     8.33 ps     1.35 ps     < T/8       transistor run
period error                     3.14 ps     6.16 ps     2.59 ps     ≤ 3 ps      transistor run
reference spur                   -36.0 dBc   -40.3 dBc   -38.7 dBc   ≤ -35 dBc   transistor run
power, analog blocks             0.40 mW     0.32 mW     0.61 mW     ≤ 8 mW (tt) transistor run
output duty cycle                50.1 %      49.8 %      50.4 %      45 to 55 %  transistor run
detector and code signs right    1           1           1                       transistor run
                                                                                 from offsets
gc_apd's flip on the loop's      2.41 ps     4.20 ps     1.23 ps                 replay of the
own edges (e_k)                                                                  injection fit
===============================  ==========  ==========  ==========  ==========  =================

These come from the loop bench in a CI run (``signoff run`` in a clean clone) of this
revision. The same bench run outside signoff with glibc's FMA and AVX2 code turned off
(``GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA``) gave the same tt figures to 0.003 ps, and at
ss it settled at cycle 338 with the same period error to 0.001 ps
(doc/notes/loop-operating-point.rst). The worst e_k of the settling run includes its assumed 0.3 ps rms of ring jitter
(doc/notes/loop-settle-jitter.rst); that jitter is a stimulus, not a figure of the design.

At every corner the settling run settles, trim's first step points toward where it settles,
the transistor run from the settled codes holds exactly 16 edges a cycle and |e_k| under T/8,
and the run from 20 LSB and 8 codes off gets bb_early 0 and apd_early 1 in every judged
cycle, with fine and trim both moving back. The period error misses at tt and ss. At rest the
realignment holds e_k where gc_apd flips on the loop's own edges, which is not zero, because
the ring's Nth fb edge and ref_inj reach it with different shapes
(doc/notes/loop-detector-edges.rst). At ss the ring also still creeps through the transistor
run (e_k from +8.3 to -1.2 ps), because the switch nodes under gc_dco's capacitors leak at
100 °C from a start at 0 V, so its period error includes that drift.

Blocks
------

================================  =====================  ==========  ==========  ==========  ========
Figure                            Bench                  tt          ss          ff          Limit
================================  =====================  ==========  ==========  ==========  ========
DCO lowest frequency (0 / 100 C)  dco                    2.467 /     1.846 /     3.340 /     ≤ 3.5
                                                         2.424 GHz   1.842 GHz   3.254 GHz
DCO highest frequency (0 / 100 C) dco                    5.798 /     4.984 /     6.753 /     ≥ 4.75
                                                         5.602 GHz   4.852 GHz   6.505 GHz
Least band overlap                dco                    92.2 %      91.2 %      93.1 %      ≥ 10 %
Fine LSB about the 4 GHz code     dco                    90 ppm      371 ppm     59 ppm      ≤ 200
Fine half-span less its need      dco                    5.2 %       8.4 %       1.8 %       ≥ 0
0 to 100 C drift at fixed code    dco                    2.44 %      1.64 %      2.81 %
Mux residue, nominal              dco                    -0.154 ps   -0.163 ps   -0.123 ps   ±0.3 ps
Mux residue, worst of 10 seeds    dco                    1.161 ps    1.387 ps    1.007 ps
Delay line range                  dly                    54.41 ps    64.99 ps    50.80 ps    ≥ 40 ps
Delay line largest step           dly                    0.120 ps    0.137 ps    0.119 ps    < 0.5 ps
Detector offset, worst of 20      apd                    2.19 ps     2.67 ps     1.85 ps     ≤ 2 ps
Detector offset, nominal          apd                    -0.21 ps    -0.31 ps    -0.17 ps
Detector kickback                 apd                    0.027 ps    0.071 ps    0.028 ps    ≤ 0.1 ps
Divider count errors, N = 14..19  div                    0           0           0           0
sel margin to the fb edges        div                    0.1246 T    0.105 T     0.128 T     ≥ 0.125 T
================================  =====================  ==========  ==========  ==========  ========

The DCO, delay-line and divider figures at ss and ff were made from the same benches as at tt;
the DCO's 25 °C residue figures come from a tt run at 25 °C, the others from the temperature end
named. The detector offset misses its row at tt and ss (doc/notes/apd-offset.rst), the fine
LSB misses at ss, where a carry of the fine DAC lands beside the 4 GHz code
(doc/notes/dco-dnl.rst), and the sel margin misses at tt and ss because most of the close comes
from gc_dco's delay from mx to ck (doc/notes/div-window.rst). Each stands in
``signoff/pending``.

Random jitter and phase noise have not been estimated: the noise budget and the model are not
built yet. The margins with doubled wire loads have been run only for the delay line
(``--at cwire=0.3e-15``, range 55.17 ps and largest step 0.118 ps at tt).

Run time
--------

The closed loop with every block as transistors took 0.43 minutes a reference cycle at tt on
the transistor runs of the loop bench (one ngspice thread, 257 transistors, with four benches
sharing the machine), and settling from the bench's offsets took 187 reference cycles, so a
settled transistor run would take about 1.5 hours a corner. That is over the 30 minutes a
corner allowed, so the loop bench runs the two-run form. The whole loop bench took 19.4
minutes at tt (settling run 12.4) beside three other loop runs, and 27.6 at tt, 27.8 at ss
and 34.8 at ff in the last CI run beside the block benches, whose spec check took 35 minutes;
the bench has 45 minutes in signoff/gullclock.toml.

Plots
-----

``doc/img/loop_settling.png`` shows fine and trim through the settling run at tt, and
``doc/img/dco_tuning.png`` the DCO's bands at both fine ends. Both are made by
``tools/plots.py`` from the run folders that the benches leave under ``build/``.
