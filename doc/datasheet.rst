gullclock datasheet
===================

gullclock multiplies a 250 MHz reference by N = 14 to 19 into a 3.5 to 4.75 GHz transmit clock
on ASAP7 at 0.7 V ±5 % over 0 to 100 °C. Every transistor figure below comes from a simulation
of the schematic with estimated wire loads (0.15 fF on every local net, four times that on
every net between blocks); nothing is drawn or extracted. Model figures come from the
real-number model and say so. Each figure names the bench that made it. Unless a row says
otherwise, the figures are from the CI run of commit fa4fc1e (``signoff run`` in a clean
clone with an empty HOME, the whole configuration at tt, ss and ff), which ended SIGNOFF OPEN
with every failure on the pending list. You can run one bench at one corner with
``signoff sim signoff/gullclock.toml BENCH --corner CORNER``.

Pins
----

The top level is the subcircuit gc_mdll in blocks/gc_mdll.sp, and the table gives its pins in
port order. The codes and inj_en come from the logic (gc_ctrl) through its output stage, and
lck, bb_early, apd_early and fb_div go to the logic's inputs.

=============  ======  ==============================================================
Pin            Dir     Function
=============  ======  ==============================================================
ref            in      reference clock
lck            out     inverted reference, the logic's clock
band0..band4   in      coarse band of the ring, binary, a higher code is slower
fine0..fine11  in      fine code of the ring, binary, a higher code is slower
trim0..trim8   in      delay code of the bang-bang detector's reference path, binary,
                       a higher code gives more delay
n0..n4         in      divide ratio N, binary, 14 to 19
inj_en         in      injection enable, taken by the divider at the start of a count
bb_early       out     bang-bang detector's decision, 1 when the ring leads
apd_early      out     aperture detector's decision, 1 when the reference leads
fb_div         out     copy of the divider output (gc_div's fb_count), counted by the
                       logic's band search and ACQ
out            out     output clock, N times the reference, for a 20 fF load
vdd            supply  supply of the analog blocks
vss            supply  ground
=============  ======  ==============================================================

Closed loop
-----------

The loop bench runs the two-run form. It finds its presets at the corner from short gc_dco
runs, then runs the top level free from its presets with the reference held off (the ring's
period, the divider's delay and the ring's Nth edge). The balance deck finds where gc_bbpd flips
with fb_div driven through a copy of gc_div's own fb buffer, retiming flop and output gate
(review finding E4), and every trim code that the bench computes comes from it. A 7-cycle
transistor run with injection on at the presets fits the settling run's ring (its period there,
the divider's delay and the Nth fb edge's ramp), and gc_apd's flip is found by replaying that
run's own cmp_ref, cmp_fb and apw into it (apd flip below). The settling run has that
behavioural ring and divider, with the aperture detector's decision taken at the flip, the
reference buffer, delay line and bang-bang detector as transistors, the logic co-simulated and
no jitter. It starts with fine 10 LSB and trim 8 codes off the presets, in TRIM's wide gear, and
runs until trim settles and a window of 16 reference cycles is complete. Its time step is held
short over each cycle's code change, so it runs at a 40 ps largest step without a stall
(doc/notes/loop-settle-start-stall.rst).

One transistor run then judges the loop: every block as transistors and the logic
co-simulated, 13 reference cycles from the settled codes at a 0.5 ps largest step, the first
three skipped and ten judged. The reference is high from the start and falls at 1 ns, so that the
logic sets inj_en before the second reference edge, which is the first that gc_div can window
and the first injected. The first edge is not injected and the next two ring out. Its bang-bang and aperture decisions must agree in sign with the
e_k that it measures wherever e_k lies beyond the dither, at least two cycles judged. The
reference is a clock with rounded 25 ps edges behind 200 Ω and the code drivers' supply has
1 Ω and 10 pF of decoupling, so the deck runs at every largest step from 0.35 to 2 ps
(doc/notes/loop-locked-stall.rst).

=================================  ==========  ==========  ==========  ==========  =================
Figure                             tt          ss          ff          Limit       Run
=================================  ==========  ==========  ==========  ==========  =================
locked (settling and transistor    1           1           1           1           settling and
runs)                                                                              transistor runs
settled after (reference cycles)   252         202         303                     settling run
trim margin                        40.3 %      45.8 %      22.1 %      ≥ 10 %      settling run
period error                       0.65 ps     1.23 ps     0.74 ps     ≤ 3 ps      transistor run
reference spur                     -60.7 dBc   -55.6 dBc   -54.0 dBc   ≤ -35 dBc   transistor run
power, analog blocks               0.45 mW     0.37 mW     0.66 mW     ≤ 8 mW, tt  transistor run
output duty cycle                  49.9 %      49.4 %      50.2 %      45 to 55 %  transistor run
worst e_k                          0.45 ps     1.23 ps     0.67 ps     < T/8       transistor run
judged cycles                      10          10          10          ≥ 10        transistor run
decisions agree in sign with e_k   1 (3)       1 (4)       1 (3)       1           transistor run
(cycles beyond the dither)
gc_apd's flip on the loop's own    -0.17 ps    +0.05 ps    -0.36 ps    ±0.5 ps     replay of the
edges (e_k)                                                                        injection fit
=================================  ==========  ==========  ==========  ==========  =================

The period error and the spur hold at the loop's own fine code. With fine settled across a major
carry (2047 to 2048 or 1023 to 1024), the model misses both: 8.77 / 11.21 ps and
-34.9 / -30.2 dBc at tt / ss (model bench, model fitted to the schematic, CI run of commit
f30998a). Both are listed as missed in ``signoff/pending`` (model_carry_period_error,
model_carry_spur).

The transistor figures are from the schematic at a 0.5 ps largest step. ``make step-study``
runs the locked deck at 0.5 and 0.35 ps at tt and ss, from the presets without the settling
run. Its last run (build/step-study, schematic, with the INVx2 code driver and the reference
that falls first) gave a period error of 0.841 / 0.737 ps at tt and 1.180 / 1.101 ps at ss, and
a spur of -53.5 / -55.7 dBc at tt and -55.0 / -56.8 dBc at ss, at 0.5 / 0.35 ps. The period
error is converged within a tenth of its margin, and the spur carries about 2.2 dB of
uncertainty from the step. The settling runs did not stall at any corner.
With gc_trim's wide-gear change (doc/notes/logic-trim-end.rst) the run at ff settled after 303
cycles, against 256 in the CI run of commit 515361c.

gc_apd flips within 0.5 ps of e_k = 0 on the loop's own edges at every corner, because it
compares two enabled copies of the mux's own gate with the same load (review finding D1). In the
first loop it flipped at +2.41 / +4.20 / +1.23 ps, which set period errors of 3.14 / 6.16 /
2.59 ps. In the transistor run at ss, e_k still rings to 1.23 ps in the first judged cycles and
then rests at 0.24 ps, so the ringing sets its period error.

Warm start
~~~~~~~~~~

Beside its settling run the loop bench warm-starts the whole top level from power-up: the
supply ramps from 0, gc_ctrl starts at INJECT from the presets, and each reference edge comes
1 ns ahead of the ring's own Nth edge. Ten cycles after the first six are judged at a 1 ps
step. The loop does not lock from this start at tt and ss: each window opens long after its
reference edge and passes its level, so the ring is never restarted on the edge
(doc/notes/loop-warm-start.rst). The rows stand in ``signoff/pending``. Figures from the CI run
of commit f30998a:

=================================  ==========  ==========  ==========  ==========
Figure                             tt          ss          ff          Limit
=================================  ==========  ==========  ==========  ==========
cycles without N out edges         1           2           0           0
cycles whose injected edge does    10          10          0           0
not follow ref_inj
injected edge after ref_inj        776 to      1136 to     5.4 ps
                                   894 ps      1537 ps
reference spur                     none        none        -52.7 dBc   ≤ -35 dBc
=================================  ==========  ==========  ==========  ==========

The spur is given only where every judged cycle holds N edges.

Blocks
------

Each block bench drives every code through the kit's INVx2 output stage, behind an ideal
inversion of the logic level, on a supply of its own (doc/notes/code-driver.rst), and the
block's inputs through the loop's own neighbouring blocks or copies of them. The dco
rows are judged at 0 and 100 °C at each corner, and the table gives the worse end.

================================  =====================  ==========  ==========  ==========  ========
Figure                            Bench                  tt          ss          ff          Limit
================================  =====================  ==========  ==========  ==========  ========
DCO lowest frequency (worse end)  dco                    2.44 GHz    1.83 GHz    3.31 GHz    ≤ 3.5
DCO highest frequency (worse end) dco                    6.08 GHz    5.17 GHz    7.13 GHz    ≥ 4.75
Least band overlap                dco                    90.3 %      89.9 %      92.5 %      ≥ 10 %
Fine LSB about the 4 GHz code     dco                    88.5 ppm    113 ppm     263 ppm     ≤ 100
Fine half-span less its need      dco                    9.1 %       8.7 %       4.2 %       ≥ 0
Mux residue, open loop            dco                    -0.43 ps    -0.17 ps    -0.68 ps    ±0.3 ps
fb / ref_inj rise, 20 to 80 %     dco, 100 C             21.1 /      24.7 /      18.4 /
                                                         19.2 ps     25.4 ps     14.0 ps
ref_inj rise less fb's (worse)    dco                    -10.6 %     +3.0 %      -24.1 %     ±5 %
ref_inj rise less fb's, 25 C      apd                    -11.9 %     +1.1 %      -24.8 %     ±5 %
cmp_fb less cmp_ref fall skew     dco, 100 C             -0.13 ps    +0.07 ps    -0.30 ps
Carry kick (worse end)            dco                    9.87 ps     5.99 ps     4.16 ps     ≤ 0.2 ps
Period change 5 to 50 ns          dco, 100 C             0.82 ppm    0.42 ppm    1.61 ppm    ≤ 25 ppm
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
fb_count errors, N = 14..19 (*)   div                    0           0           0           0
fb_div to fb_count delay (*)      div                    37.9 ps     53.6 ps     29.0 ps
sel margin to the fb edges        div                    0.215 T     0.141 T     0.190 T     ≥ 0.125 T
count errors, ss, passives 0.8    div                                0                       0
================================  =====================  ==========  ==========  ==========  ========

The rows marked (*) come from the schematic, in a clean-clone run of ``.ci/run`` at commit
5a5a092 on the development machine, which gave the same fb to fb_div delay as the CI run of commit fa4fc1e at
every corner. fb_count is gc_div's copy of fb_div for the logic (gc_mdll's pin fb_div).

The dco bench sweeps the bands in two runs that step the code through the kit drivers while the
ring runs, and reads each band's settled period (doc/notes/dco-bench-time.rst). It injects
through gc_refbuf itself, as the loop does, and prints ref_inj's rise time against fb's in the
band in use (rise_mismatch_pct, review finding E5). The open-loop mux residue is read on the first
fb edge after 3.7 ns, once the band plates on mx have settled, against the free delays of the
four cycles before it (review finding E3, doc/notes/dco-residue-window.rst). It now follows the
rise-time gap, about 0.02 ps more negative for each percent by which ref_inj rises faster than
fb, because gc_refbuf's replica load is fixed at r2's load in band 8 at tt. The carry kicks run
at both temperature ends and the plates' settling at 100 °C in every sign-off run (review
finding E8). At 100 °C one 1 ps run from mid code gives both the settling and the 2047 to 2048
kicks, and the sweeps run at a 2 ps step with a 1 ps retry (doc/notes/dco-bench-time.rst). The kicks miss their 0.2 ps by ten to forty times with today's switched-capacitor
fine cells (doc/notes/dco-carry-kick.rst). Only the seeded mux residue and the supply runs stay
in ``make dco-long``.

Model and noise budget
----------------------

The model bench measures the blocks at its corner with short transistor runs, estimates the
ring's and the reference path's random jitter from impulse sensitivity (charge kicks in one
transient, against unkicked slots of the same run) and ``.noise`` at bias points along the
cycle, writes the model's parameter file and runs the model. The jitters are estimates and not
a noisy simulation. Each ring run starts from its switched plates' running charge, and each
period is read as settled (doc/notes/model-bench-time.rst).

The model's testbench counts the N output edges of every locked cycle from the edges that the
model puts out, places sel from the divider's window delays that the model bench measures (with
injection on) and checks it clear of both fb edges, and asserts that the loop never reports lock
with fine or trim at an end. Each check is shown failing on a case built to break it
(tests/test_model.py, doc/notes/model-assertions.rst). The bench measures fine 2048 at both
temperature ends in every band either side of each ratio's period, and the temperature ramp runs
from 0 to 100 °C and back.

=====================================  ==========  ==========  ==========  ==========  ==========
Figure                                 tt          ss          ff          Limit       Source
=====================================  ==========  ==========  ==========  ==========  ==========
ratios of 14 to 19 not locked          0           0           0           0           model
cold start to lock                     5.02 µs     7.72 µs     11.74 µs    ≤ 10 µs     model
                                                                           (stretch)
slips / losses of lock, 0 to 100 °C    0 / 0       0 / 0       0 / 0       0 / 0       model
and back
tracking bandwidth                     0.53 MHz    0.64 MHz    0.35 MHz    ≤ 25 MHz    model
integrated random jitter (estimate)    0.47 ps     0.55 ps     0.44 ps     ≤ 3.5 ps    model
ring's carry across an injection       -0.358      -0.223      -0.541                  model bench
ring white jitter a period (estimate)  0.277 ps    0.315 ps    0.265 ps    ≤ 0.2 ps    noise
                                                                           (stretch)   budget
ring flicker, cycle to cycle           0.0028 ps   0.0028 ps   0.0027 ps               noise
                                                                                       budget
gc_refbuf jitter an edge (estimate)    0.070 ps    0.085 ps    0.053 ps    ≤ 0.2 ps    noise
                                                                                       budget
divider delay, fb to fb_div            43.9 ps     63.3 ps     32.9 ps                 model bench
sel open after the fb fall             62.6 ps     71.5 ps     54.5 ps                 model bench
sel close after the injected edge      55.9 ps     75.8 ps     44.2 ps                 model bench
=====================================  ==========  ==========  ==========  ==========  ==========

The model carries the ring's phase across an injection by the measured share
(doc/notes/model-injection-carry.rst). The cold start meets its stretch figure at tt and ss and
misses it at ff. It was 12.24 µs at ss and 14.26 µs at ff (model bench runs
build/runs/model/model_ss3 and model_ff3) before gc_trim gave back its wide gear to a trim that
walks after a rest (doc/notes/logic-trim-end.rst). The divider delay is now read with injection
on, 1.3 ps longer at tt than with injection off. The tracking bandwidth moves by up to half
between runs whose band tables differ by under 0.2 % (doc/notes/model-bandwidth-spread.rst), far
inside its limit. The ring's white jitter a period misses the plan's stretch budget of 0.2 ps at
every corner.

With gc_div's first fb_div of one ring period, the bang-bang detector read early only about one
decision in N in ACQ, and the model locked from cold only where the band search left the ring
near its target (doc/notes/model-acq-detector.rst). gc_div now holds fb_div for floor(N/2)
periods, and the model, which takes that width by default, locks every ratio at every corner.

Logic
-----

The logic testbench (``benches/logic.py``) closes gc_ctrl's loops around the model with the
divider as built, at typed-in parameters with the ring's measured carry across an injection
(-0.358). It runs 15 cases, among them trim resting at code 0 and at code 511 in TRIM, which must
end in CAL_FAIL with injection off and the codes held (review finding E10), and finds no failed
check (run build/runs/integ/logic_trim, model). The trim_end_0 case first showed that gc_trim
narrowed its gear at TRIM's start, while the fine loop had not yet moved e_k, and then walked one
code in 16 cycles. gc_trim now gives the wide gear back to a trim that walks before it first
settles (doc/notes/logic-trim-end.rst). The Icarus reset test of the whole logic finds no unknown
output after reset. The loss-of-lock rule is four 64-cycle windows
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
transistor top level at the loop bench's 0.5 ps step for 20 injected edges: five edges of rest,
a reference frequency step of 8 fine LSB (N times 8 codes of the model's fine slope) from edge 5
with 13 edges, and a reference phase step of the same size from edge 18 with 2 edges. Both loops
set ki 8 through gc_ctrl's register port (0x080F at address 3) and hold trim (0x0012 at address
0), and the transistor run starts 1.3 ps of N periods above the free ring's 4 GHz code, where
the loop rests. The model runs each step many times, from its own rest and from warm starts 4
codes either side, and the bench compares each transistor response with the model run whose
decisions, e_k and fine on the three edges before the step match it. A response is compared
from its step up to the later of the two loops' first reversed decisions, as a share of the
step, and model_error_pct is the worse of the two steps. The edges after that are each loop's
own limit cycle, and the figure over the whole window is printed beside it without gating. The
bench fails when the transistor loop is not at rest before the frequency step or when either
loop does not reverse within its window. The release of an 8-code trim offset is not run
(doc/notes/agree-bench.rst).

=================================  ==========  ==========  ==========  ==========
Figure                             tt          ss          ff          Limit
=================================  ==========  ==========  ==========  ==========
worst difference, phase step       3.1 %       10.5 %      10.6 %
worst difference, frequency step   17.8 %      29.5 %      9.1 %
model_error_pct (the worse)        17.8 %      29.5 %      10.6 %      ≤ 20 %
e_k at rest, transistors less the  -0.30 ps    +0.52 ps    -0.08 ps    ±0.5 ps
model
balance trim, transistors less     -55         -62         -42         ±51
the model
CPU minutes                        24.3        23.3        24.4
=================================  ==========  ==========  ==========  ==========

Over the whole of each step's window, which gates nothing, the figures read 17.8 / 3.1 % at tt,
29.5 / 10.5 % at ss and 17.1 / 10.6 % at ff (frequency / phase step), so no corner passes or
misses by the choice of window. The agreement misses at ss on the frequency step, where the
transistor loop reverses two edges after the model. This is the second recorded attempt: the first, on the bench's former layout,
missed by 22.9 % on the phase step. About one edge of the difference comes from the fine slope,
which moves the transistor ring 7 to 11 % less than the model's band row, and the other from a
stall of the transistor loop's detector that is not traced yet. At tt a run at a 1 ps step gave
25.8 % on the former layout (build/runs/agree/s1_tt), so the figure is not shown converged in the
step. The model's balance lies 42 to 62 trim codes from the transistor loop's, because the model
bench's bang-bang offset and reference path put the flip 4 to 6 ps earlier than the loop bench's
balance deck (doc/notes/agree-balance.rst). All three rows stand in ``signoff/pending``.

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
fa4fc1e caught both faults. A circuit fault that moves a row of the model by its figure is not built, and the layout fault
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

The CI run of commit fa4fc1e took 43.1 minutes wall and 268 CPU minutes (user and system) for
the whole of ``.ci/run`` on 8 cores, against a budget of 45 minutes and 200 CPU minutes, so the
wall budget is met and the CPU budget is not. The sign-off's spec check took 40.6 minutes and its
faults check 2.0 minutes. Every bench prints its CPU minutes (``cpu_minutes``, this process and
every simulation it waited for) and most print their wall minutes (``bench_minutes``). Figures
of that run:

=====  ==================================  ==================================  ==============
Bench  CPU minutes, tt / ss / ff           Wall minutes, tt / ss / ff          Target, CPU a
                                                                               corner
=====  ==================================  ==================================  ==============
loop   30.8 / 29.3 / 34.3                  36.7 / 35.4 / 40.3                  24
agree  24.3 / 23.3 / 24.4                  23.9 / 22.4 / 23.2                  22
dco    7.9 + 10.3 / 6.3 + 10.7 /           7.3 + 9.6 / 6.3 + 9.5 /             10
       6.5 + 10.8 (0 °C + 100 °C)          6.1 + 9.3
model  6.5 / 5.8 / 6.6                     not printed                         5
div    3.0 / 2.2 / 3.2 (2.0 with fast      not printed                         3
       passives at ss)
dly    2.4 / 2.6 / 2.5                     2.0 / 1.9 / 1.9                     2
apd    1.9 / 2.0 / 1.9                     not printed                         3
logic  0.2 (once)                          not printed                         3
=====  ==================================  ==================================  ==============

A clean-clone run of ``.ci/run`` at commit 5a5a092, timed with /usr/bin/time on the
development machine (8 cores), took 44.8 minutes wall and 272.8 CPU minutes for the whole of
``.ci/run``, so the CPU budget is missed there too. Its ``signoff run`` printed 42.0 minutes for
the spec check and 2.1 for the faults; its CPU alone was not timed apart from the tests before
it. Every bench ran 10 to 27 % slower than in the CI run of commit 0884580, the dly and apd
benches too, which that commit does not touch (doc/notes/ci-budget.rst). A second such run, at
commit f607e99 with ``CI=true``, took 41.0 minutes wall and 252.1 CPU minutes (spec check 38.3
minutes, faults 2.1) and ended SIGNOFF OPEN with the same failures, all on the pending list.
A third, at commit f30998a, which adds the loop bench's warm start, took 46.7 minutes wall and
293 CPU minutes (spec check 43.5 minutes, faults 2.6), so both budgets are missed there. The
loop bench took 40.5 / 38.5 / 43.7 CPU minutes, 10.0 / 9.5 / 10.3 of them in the warm start.
A fourth, at commit bdcd6b2, which changes only how the warm start's free run is called, took
51.7 minutes wall and 334 CPU minutes (spec check 48.8 minutes, faults 2.0) with the same
warm-start figures, and ended SIGNOFF OPEN with every failure on the pending list.

The loop bench's code is the same as in the CI run of commit 707713c, where it took 36.0 / 34.2 /
39.4 CPU minutes; the difference is the machine's load. The agree bench now runs 20 transistor
edges where it ran 25, and the dco bench shares its runs between figures and sweeps its bands at
a 2 ps step. The budget stands in ``signoff/pending`` (ci-budget) with its attempts
(doc/notes/ci-budget.rst). The loop and agree benches hold most of it, because their transistor
top level runs at a 0.5 ps largest step, which its figures need (review finding E13,
doc/notes/loop-locked-stall.rst). A settling run fitted to gc_dco and gc_div decks alone, which
would drop the loop bench's 8-cycle injection fit, was built and run at tt and ss, but its
bang-bang balance lay 0.6 ps of e_k from the top level's, so its locked runs failed loop_signs
(doc/notes/loop-block-settle.rst).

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
