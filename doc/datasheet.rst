gullclock datasheet
===================

gullclock multiplies a 250 MHz reference by N = 14 to 19 into a 3.5 to 4.75 GHz transmit clock
on ASAP7 at 0.7 V ±5 % over 0 to 100 °C. Every transistor figure below comes from a simulation
of the schematic with estimated wire loads (0.15 fF on every local net, four times that on
every net between blocks); nothing is drawn or extracted. Model figures come from the
real-number model and say so. Each figure names the bench that made it. Unless a row says
otherwise, the figures are from the CI run of commit 515361c (``signoff run`` in a clean
clone with an empty HOME, the whole configuration at tt, ss and ff), which ended SIGNOFF OPEN
with every failure on the pending list. You can run one bench at one corner with
``signoff sim signoff/gullclock.toml BENCH --corner CORNER``.

Closed loop
-----------

The loop bench runs the two-run form. It finds its presets at the corner from short gc_dco
runs, then runs the top level free from its presets with the reference held off (the ring's
period, the divider's delay and the ring's Nth edge) and the reference path alone with the
ring's loads at two trim codes. An 8-cycle transistor run with injection on at the presets
fits the settling run's ring: its period there, the divider's delay and the Nth fb edge's
ramp. gc_apd's flip is found by replaying that run's own cmp_ref, cmp_fb and apw into it (apd
flip below). The settling run has that behavioural ring and divider, with the aperture
detector's decision taken at the flip, the reference buffer, delay line and bang-bang detector
as transistors, the logic co-simulated and no jitter. It starts in TRACK with fine 10 LSB and
trim 8 codes off the presets and runs until trim settles and a window of 16 reference cycles
is complete. Two transistor runs, every block as transistors and the logic co-simulated, then
judge the loop. One runs 8 reference cycles from the settled codes and judges the last four.
The other runs 12 cycles beside the settling run from fine 20 LSB and trim 8 codes off the
presets, and must see bb_early 0 and apd_early 1 in every cycle from the fifth on, with both
codes moving back. Each transistor run
places its reference from the free run's Nth edge, moved by the fine slope
(doc/notes/loop-bench-time.rst).

=================================  ==========  ==========  ==========  ==========  =================
Figure                             tt          ss          ff          Limit       Run
=================================  ==========  ==========  ==========  ==========  =================
locked (settling, transistor and   1           1           1           1           settling and
signs runs)                                                                        transistor runs
settled after (reference cycles)   202         260         256                     settling run
trim margin                        41.1 %      45.7 %      22.1 %      ≥ 10 %      settling run
period error                       0.58 ps     1.23 ps     0.47 ps     ≤ 3 ps      transistor run
reference spur                     -61.7 dBc   -54.4 dBc   -56.8 dBc   ≤ -35 dBc   transistor run
power, analog blocks               0.46 mW     0.37 mW     0.67 mW     ≤ 8 mW (tt) transistor run
output duty cycle                  49.9 %      49.4 %      50.2 %      45 to 55 %  transistor run
worst e_k                          0.40 ps     1.18 ps     0.54 ps     < T/8       transistor run
detector and code signs right      1           1           1           1           signs run
gc_apd's flip on the loop's own    -0.17 ps    +0.05 ps    -0.36 ps    ±0.5 ps     replay of the
edges (e_k)                                                                        injection fit
=================================  ==========  ==========  ==========  ==========  =================

The settling run at ff stalled at its start and at cycle 32 and went on at the smaller steps,
each continuation from its last whole cycle (doc/notes/loop-settle-start-stall.rst). The loop
bench took 53.0 / 45.8 / 60.6 minutes wall at tt / ss / ff in that run. The trim margins come
with the reference path's RC in the ref_pd branch (doc/notes/refbuf-path-tracking.rst), which
moved the settled trim from 24.3 % to 45.7 % of the line at ss and from 45.0 % to 22.1 % at ff.

gc_apd flips within 0.5 ps of e_k = 0 on the loop's own edges at every corner, because it
compares two enabled copies of the mux's own gate with the same load (review finding D1). In the
first loop it flipped at +2.41 / +4.20 / +1.23 ps, which set period errors of 3.14 / 6.16 /
2.59 ps. The transistor run at ss still rests at e_k of 0.42 to 0.70 ps after its first judged
cycle, which sets most of its period error.

Blocks
------

Each block bench drives every code through the kit's BUFx2 logic cell on a supply of its own,
and the block's inputs through the loop's own neighbouring blocks or copies of them. The dco
rows are judged at 0 and 100 °C at each corner, and the table gives the worse end.

================================  =====================  ==========  ==========  ==========  ========
Figure                            Bench                  tt          ss          ff          Limit
================================  =====================  ==========  ==========  ==========  ========
DCO lowest frequency (worse end)  dco                    2.44 GHz    1.83 GHz    3.31 GHz    ≤ 3.5
DCO highest frequency (worse end) dco                    6.09 GHz    5.17 GHz    7.15 GHz    ≥ 4.75
Least band overlap                dco                    90.3 %      89.9 %      92.6 %      ≥ 10 %
Fine LSB about the 4 GHz code     dco                    89 ppm      113 ppm     263 ppm     ≤ 100
Fine half-span less its need      dco                    9.1 %       8.7 %       4.2 %       ≥ 0
Mux residue, open loop            dco                    -1.71 ps    -2.47 ps    -0.36 ps    ±0.3 ps
fb / ref_inj rise, 20 to 80 %     dco, 100 C             21.1 /      24.7 /      18.4 /
                                                         21.0 ps     24.7 ps     18.4 ps
cmp_fb less cmp_ref fall skew     dco, 100 C             -0.03 ps    -0.01 ps    -0.02 ps
Delay line range                  dly                    53.72 ps    64.06 ps    50.17 ps    ≥ 40 ps
Delay line largest step           dly                    0.113 ps    0.133 ps    0.108 ps    < 0.5 ps
Delay line monotonic              dly                    1           1           1           1
Detector offset, worst of 20      apd                    0.97 ps     0.99 ps     0.97 ps     ≤ 2 ps
Detector offset, nominal          apd                    -0.17 ps    +0.20 ps    -0.41 ps    ±0.5 ps
Detector kickback                 apd                    0.0003 ps   0.002 ps    0.004 ps    ≤ 0.1 ps
Decision after the later edge     apd                    58 ps       87 ps       46 ps       ≤ 1 ns
Divider count errors, N = 14..19  div                    0           0           0           0
fb_div width, N = 14..19          div                    6.78 to     6.79 to     6.78 to     floor(N/2)
                                                         8.83 T      8.83 T      8.83 T      periods
fb to fb_div delay                div                    41.1 ps     59.4 ps     30.7 ps
sel margin to the fb edges        div                    0.215 T     0.141 T     0.190 T     ≥ 0.125 T
count errors, ss, passives 0.8    div                                0                       0
================================  =====================  ==========  ==========  ==========  ========

The dco bench now sweeps the bands in two runs that step the code through the kit drivers
while the ring runs, and reads each band's settled period, so its highest frequencies are 0.3
to 1.4 % above those of the runs from an operating point, which read a few periods of start-up
(doc/notes/dco-bench-time.rst). The dco rows that miss are the fine LSB at carries of the
rebuilt fine cells (doc/notes/dco-fine-units.rst) and the open-loop mux residue, whose cause in
the open-loop run is not found yet; the loop itself rests at the detector's flip within
0.5 ps. gc_div closes the injection window from gc_dco's early tap on mxd, ahead of Rmx
(doc/notes/div-window-close.rst). gc_div now holds fb_div for floor(N/2) ring periods, less
about 0.15 period where its count clears it (doc/notes/div-design.rst). The dco bench's seeded
residue, settling, supply and kick runs take most of its CPU time, so they run only in ``make
dco-long``. Their last figures, from the runs of the repairs, are in
doc/notes/dco-floating-plates.rst (period change 0.2 to 3.5 ppm from 5 to 50 ns, against
25 ppm) and doc/notes/dco-carry-kick.rst (kick 1.9 to 11 ps, against 0.2 ps).

Model and noise budget
----------------------

The model bench measures the blocks at its corner with short transistor runs, estimates the
ring's and the reference path's random jitter from impulse sensitivity (charge kicks in one
transient, against unkicked slots of the same run) and ``.noise`` at bias points along the
cycle, writes the model's parameter file and runs the model. The jitters are estimates and not
a noisy simulation. Each ring run starts from its switched plates' running charge, and each
period is read as settled (doc/notes/model-bench-time.rst).

=====================================  ==========  ==========  ==========  ==========  ==========
Figure                                 tt          ss          ff          Limit       Source
=====================================  ==========  ==========  ==========  ==========  ==========
ratios of 14 to 19 not locked          0           0           0           0           model
cold start to lock                     4.52 µs     10.60 µs    30.98 µs    ≤ 10 µs     model
                                                                           (stretch)
slips / losses of lock, 0 to 100 °C    0 / 0       0 / 0       0 / 0       0 / 0       model
tracking bandwidth                     0.66 MHz    0.51 MHz    0.52 MHz    ≤ 25 MHz    model
integrated random jitter (estimate)    0.47 ps     0.55 ps     0.44 ps     ≤ 3.5 ps    model
ring's carry across an injection       -0.358      -0.223      -0.541                  model bench
ring white jitter a period (estimate)  0.277 ps    0.315 ps    0.265 ps    ≤ 0.2 ps    noise
                                                                           (stretch)   budget
ring flicker, cycle to cycle           0.0028 ps   0.0029 ps   0.0028 ps               noise
                                                                                       budget
gc_refbuf jitter an edge (estimate)    0.070 ps    0.085 ps    0.053 ps    ≤ 0.2 ps    noise
                                                                                       budget
divider delay, fb to fb_div            42.6 ps     61.6 ps     31.7 ps                 model bench
=====================================  ==========  ==========  ==========  ==========  ==========

The model carries the ring's phase across an injection by the measured share
(doc/notes/model-injection-carry.rst), which halves the tracking bandwidth at tt. The cold start
misses its stretch figure at ss and ff. At ff it grew from 7.46 µs in the CI run of commit
ac6e757, with the reference path's RC and the carry both new, and which of them moved it is not
traced. Over many starts at tt and ss the cold start is bimodal, because gc_trim's rest rule
narrows the gear before trim has moved (signoff/pending, cold-start-trim). The ring's
white jitter a period misses the plan's stretch budget of 0.2 ps at every corner.

With gc_div's first fb_div of one ring period, the bang-bang detector read early only about one
decision in N in ACQ, and the model locked from cold only where the band search left the ring
near its target (doc/notes/model-acq-detector.rst). gc_div now holds fb_div for floor(N/2)
periods, and the model, which takes that width by default, locks every ratio at every corner.

Logic
-----

The logic testbench (``benches/logic.py``) closes gc_ctrl's loops around the model with the
divider as built. It runs 13 cases and finds no failed check. The Icarus reset test of the
whole logic finds no unknown output after reset. The loss-of-lock rule is four 64-cycle windows
in a row, each with at least 48 like decisions the same way, or a code at an end
(doc/notes/logic-loss-of-lock.rst).

Registers
---------

.. include:: notes/logic-registers.rst
   :start-after: Register map
   :end-before: State codes

Supply sensitivity
------------------

About 80 % of the ring's delay is RC, so its frequency follows the supply. The dco bench's
supply runs (``make dco-long``) gave 2911 ppm per 1 % of supply at tt and 100 °C at the 4 GHz
code, which is 11.6 ps of e_k per 1 % over a reference cycle at N = 16. A supply error of about
0.086 % (0.60 mV) held over a reference cycle moves e_k by 1 ps. That run was made while the
fine DAC was being rebuilt (doc/notes/dco-fine-units.rst) and is not from the CI run.

Agreement with the transistors
------------------------------

The agree bench fits the model at its corner as the model bench does, then runs the whole
transistor top level from the model's codes, fourteen injected edges of rest and eleven edges
after a reference frequency step of 8 fine LSB, and runs the model on the same step from its
own rest. Both loops run the fine loop in the wide gear, because the narrow gear would need 64
reference cycles, and hold trim. The release of an 8-code trim offset is not run, and a
reference phase step is not compared, because the model absorbs it at the next injection
(doc/notes/agree-bench.rst).

The transistor ring carries part of a cycle's phase error across an injection, with the
opposite sign, and the model now carries the share that the model bench measures (-0.358 at tt,
-0.223 at ss). With it the bench gave a worst difference of 10.7 % of the step at tt against the
specification's 20 % (build/runs/carry/agree_tt3, outside CI), where the model without the carry
gave 51 % on an earlier run of the bench. The same bench at ss, started through a study
configuration in its run folder, gave 7.6 % (build/runs/carry/agree_ss14), and ff has not been
run. The bench takes 35 to 45 CPU minutes a corner, against the plan's 15, so it runs outside
CI and the row stands in ``signoff/pending``.

Planted faults
--------------

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. Its first
lines say that it is a deliberate test bug (doc/notes/faults.rst).

============  ================  ===========================================  =================
Fault         File              Slip                                         Caught by
============  ================  ===========================================  =================
trim_sign     rtl/gc_trim.sv    the realignment vote has its sign reversed   ``make test-rtl``
apd_fb_input  blocks/gc_apd.sp  the pmos of the fb input inverter has 3      row apd_systematic
                                fins where the ref input's has 2             (+0.96 ps at tt,
                                                                             +1.87 ps at ss)
============  ================  ===========================================  =================

The apd_fb_input figures are from the schematic, from ``signoff sim`` of the apd bench on a
patched copy at commit 2cf0b15 (build/runs/s11/fapd_tt and fapd_ss); the CI run of commit
515361c caught both faults. A circuit fault that moves a row of the model by its figure is not built, and the layout fault
comes with the logic's flow. Both stand in ``signoff/pending``.

Crossings
---------

Each block bench ran once, outside CI, at four crossings of the specification's ranges with
``signoff sim ... --at``: slow and cold (ss, 0 °C, 0.665 V), fast and hot at low supply (ff,
100 °C, 0.665 V), slow transistors with fast passives (ss, 100 °C, rspread and cspread 0.8) and
fast transistors with slow passives (ff, 0 °C, 1.2). Figures are from the schematic, the model
bench's from the model fitted there. The run folders are under build/runs (crossings, s11, s12,
divcarry and refbuf), and doc/notes/crossings.rst gives every figure.

=====  ==========================  ==========================  ==========================  ==========================
Bench  ss, 0 °C, 0.665 V           ff, 100 °C, 0.665 V         ss, passives 0.8            ff, passives 1.2
=====  ==========================  ==========================  ==========================  ==========================
dly    met after the shunt mend    met                         met                         met
       (xdly_ss_cold)              (dly_ff_hot_low)            (dly_ss_rc08)               (dly_ff_rc12)
apd    met after the shunt mend,   met, offset 1.40 ps         met (apd_ss_rc08)           met (apd_ff_rc12)
       offset 1.00 ps              (apd_ff_hot_low)
       (xapd_ss_cold)
div    met, sel margin 0.153 T     met, sel margin 0.230 T     met after the carry mend,   met, sel margin 0.213 T
       (after_ss_cold)             (after_ff_hot_low)          sel margin 0.159 T          (after_ff_rc12)
                                                               (after_ss_rc08)
dco    mux residue -1.88 ps,       mux residue -0.44 ps,       residue -0.62 ps, fine LSB  residue -2.18 / -2.87 ps,
       other rows met              other rows met              174 ppm at 100 °C; at 0 °C  fine LSB 105 / 151 ppm
       (dco_ss_cold)               (dco_ff_hot_low)            met with KLU but residue    (dco_ff_rc12, _t100)
                                                               (s12/dco_ss_rc08)
model  stops in its ring noise     met, trim 124               met, trim 80                met, trim 425
       deck (model_ss_cold_r9k)    (model_ff_hot_low_r9k)      (model_ss_rc08_r9k)         (model_ff_rc12_r9k)
=====  ==========================  ==========================  ==========================  ==========================

The apd and dly runs and the dco runs in build/runs/crossings used the blocks before the early
clock tap and the reference path's RC (below). s12/dco_ss_rc08 and the div runs had the tap but not the RC,
and the model runs had both but the divider's counter before its carry mend. With ss transistors and passives
at 0.8 the ring runs at 7.1 GHz at its fastest code, while gc_div stays at ss speed; the
counter's carry stages and compare stack are now wide enough for it, and the case is kept as
the row div_count_fast_passives. The reference path's ref_pd branch now carries about a quarter
of the injection branch's RC, so the realignment need moves with the passives as ref_inj does:
it is 16 to 83 % of gc_dly's range over the sign-off corners and the crossings, against 20 to
123 % before (doc/notes/refbuf-path-tracking.rst). The dco decks take KLU, which finds the
operating point at ss with fast passives and 0 °C. The model bench at ss and 0 °C stops in its
ring noise deck, and gc_obuf is covered by no crossing. Both stand in ``signoff/pending``.

Run time
--------

The CI run of commit 515361c took 66.2 minutes wall and 350 CPU minutes (user and system) for
the whole of ``.ci/run`` on 8 cores, against a budget of 45 minutes and 200 CPU minutes. For its
first hour the machine also ran two agree bench runs outside CI, so its wall time is longer than
on an idle machine. The loop bench took 53.0 / 45.8 / 60.6 minutes wall at tt / ss / ff, and the
faults check 5.4 minutes after the spec check. The agree bench runs outside CI, because it takes
35 to 45 CPU minutes a corner. Wall times of the CI run of commit 49c9836, beside the other
benches:

=====  ===========================  ===========================================================
Bench  Minutes a corner             CPU, measured on its own (doc/notes/*-bench-time.rst)
=====  ===========================  ===========================================================
loop   48 (tt), 55 (ss)             about 20 CPU seconds a nanosecond of the transistor top level
dco    11 to 15 a temperature end   13.6 to 18.5 CPU minutes a temperature end
model  9 to 10                      11.6 to 14.1 CPU minutes
div    5 to 11                      5.6 to 9.5 CPU minutes
dly    4 to 10                      about 5 CPU minutes
apd    6                            about 5 CPU minutes
=====  ===========================  ===========================================================

The budget stands in ``signoff/pending`` (review finding D7). The transistor top level needs its
1 ps step (a 2 ps run stopped with "Timestep too small"), so its cost is set by its devices, and
the loop bench's runs are as short as their judged cycles allow (doc/notes/loop-bench-time.rst).

Plots
-----

``doc/img/phase_noise.png`` shows the phase noise by source of the model bench's noise budget
at tt (an estimate), made by ``tools/plot_noise.py``. ``doc/img/loop_settling.png`` and
``doc/img/dco_tuning.png`` were made by ``tools/plots.py`` from the first loop's runs and show
the design before the repairs of this revision. ``make plots`` redraws all three from the
sign-off run's folders.

Not met
-------

Every row that is missed or not built stands in ``signoff/pending`` with its best figure and
its reason, and CI prints that list. The datasheet does not repeat it.
