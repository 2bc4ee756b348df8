Kicks, temperature ends and hysteresis in the model
===================================================

The model's ring follows the band rows and the loop's codes, and three effects that the
transistor loop shows were missing from it. A fine change across a large carry kicks the ring's
phase (doc/notes/dco-carry-kick.rst), the divider, the reference path and the detectors move
with temperature, and gc_bbpd's flip depends on its last call
(doc/notes/loop-bbpd-hysteresis.rst). Each now comes from the model bench's or the agree
bench's own decks at the corner, and none is typed in.

Phase kicks at the carries
--------------------------

The model bench runs gc_dco in the band of its ring code, at the corner's temperature, from a
settled start at 2047. Fine steps to 2048 after 2 ns and back 2 ns later, every bit through the
kit driver, and a second run does the same from 1023 to 1024. Each kick is the lag of the fb
edges from 1 to 2 ns after the change behind the line through the edges of the nanosecond
before it (``dco.phase_kick``, as the dco bench reads its own kick runs, with 1 ns fits in place
of its 2 ns ones). The two runs cost 34 CPU seconds at tt.

The model applies a kick once, to the edge in flight, in the reference cycle that starts with
the new code:

============================== ==========================================
Fine change                    Kick
============================== ==========================================
crosses 2048 upward            ``kick_2048_up_ps``
crosses 2048 downward          ``kick_2048_down_ps``
crosses 1024 or 3072 upward    ``kick_1024_up_ps``
crosses 1024 or 3072 downward  ``kick_1024_down_ps``
any other                      none
============================== ==========================================

The smaller carries are not measured and kick nothing in the model. Each run samples one
phase of the ring cycle for each change, and the dco bench found the 2047 to 2048 kick to move
by several ps with that phase.

The model run then shows what a carry does to a locked loop. After the noiseless cold start at
N = 16 it warm-starts the loop 8 codes below each carry, in the band it locked in, with the
ring's periods scaled so that the carry less half a code has the period of that lock's own
code, and logs 4096 locked cycles. A warm start right at 1024 met the reference about 1.5 ns
off and then stayed in TRIM with both detectors' calls fixed until the sequencer's time-out
(model, tt, build/runs/agree4/probe/mrun_tt), so the start lies below the carry and the loop
walks up to it. The run fails when the loop does not hold lock or never crosses the carry.

========================== ============ ============ ============ ==========
Figure                     tt           ss           ff           Limit
========================== ============ ============ ============ ==========
band of the kick runs      8            1            24
kick 2047 to 2048 (ps)     -9.27, -6.94 -12.05,      -6.72, -5.59
                                        -9.78
kick 1023 to 1024 (ps)     -0.47, -0.72 -3.35, -4.83 -3.97, -5.29
rest_period_error_ps       0.157        1.122        0.089        3
rest_spur_dbc              -72.3        -47.8        -54.5        -35
crossings of 2048          1366         1365         822
carry 2048: error, spur    7.31, -33.7  11.62, -29.6 3.08, -42.3
crossings of 1024          2048         no lock      1024
carry 1024: error, spur    0.71, -57.0  no lock      2.92, -43.0
carry_period_error_ps      7.31         11.62        3.08         3
carry_spur_dbc             -33.7        -29.6        -42.3        -35
carry_unlocked             0            1            0
========================== ============ ============ ============ ==========

The figures come from the model fitted at each corner from the schematic (build/runs/agree4/
model_tt1, model_ss2 and model_ff1). model_tt1 ran before the bench printed carry_unlocked, and
model_tt2, with the bench as committed, gave the same figures and carry_unlocked 0. The rest figures are the noiseless lock at its own code,
and each kick row gives the kick up and the kick back. A loop that settles at 2047 to 2048
misses the specification's period error at every corner and its spur at tt and ss, where the
same loop at its own code keeps 0.09 to 1.12 ps. The cause is the fine DAC's charge dump at the
carry (the pending fine-cells row). The fix is the memoryless fine cells, which are not built. A
cold start leaves fine within about half a band step of 2048, so a loop that locks near 2048 and
drifts with temperature meets that carry in use.

At ss the loop started below 1024 never left TRIM. From cycle 214 on it repeated fine 1024,
1023, 1024, 1024 with e_k +0.01, -4.89, -2.31 and +0.67 ps, the aperture detector calling
1, 0, 0, 1, and trim stayed at 344 until the sequencer's TRIM time-out sent it back to BAND,
after which it had not locked again when the run ended (model, build/runs/agree4/model_ss2,
log carry_1024). A four-cycle pattern of that kind balances gc_trim's votes without the quiet
count that settles it. The cause in gc_trim has not been traced, and carry_unlocked counts the
case.

Temperature ends
----------------

The divider's delay, the reference path and both detectors' offsets were measured at the
corner's own temperature only, and the temperature ramp moved the ring alone. The model bench
now measures them at 0 and 100 °C (the window run at the same code, the delay line at trim 0,
one narrowing run of each detector about the corner's flip), and the model takes each as linear
in temperature through its value at the corner with the slope between the ends. At tt both ends
are extra runs, at ss and ff the corner is one of them.

====== ====== ============ =========== ============== =============
Corner Temp   div_delay_ps ref_path_ps bbpd_offset_ps apd_offset_ps
====== ====== ============ =========== ============== =============
tt     0 °C   42.75        10.86       -3.25          0.00
tt     25 °C  43.91        12.30       -3.40          0.00
tt     100 °C 46.93        15.72       -3.84          0.00
ss     0 °C   57.94        8.77        -4.19          0.00
ss     100 °C 63.26        15.03       -4.92          0.00
ff     0 °C   32.87        14.55       -2.65          0.00
ff     100 °C 36.18        18.10       -2.48          0.00
====== ====== ============ =========== ============== =============

The figures are from the schematic (build/runs/agree4/model_tt1, model_ss2 and model_ff1), in
ps, each corner's own temperature from its first search. The divider and the reference path slow together, so the bang-bang detector's
balance (ref_path less div_delay less bbpd_offset) moves by 1.3, 1.7 and 0.1 ps of e_k from
0 to 100 °C at tt, ss and ff, which trim follows. Both ramps ran without a slip or a loss of
lock at every corner.

Hysteresis of gc_bbpd
---------------------

The agree bench runs gc_bbpd's own deck (gc_refbuf, gc_dly at trim 0 and a copy of gc_div's
output stage) as a staircase about the flip that its search found: one cycle 10 ps below the
flip, a sweep up through ±0.5 ps in 0.1 ps steps, one cycle 10 ps above and the same sweep down.
The flip going up follows late calls and the flip going down early ones, and their difference is
``bbpd_hysteresis_ps``. A call near the flip leaves q part way up and it leaks back over some
hundreds of ps, so the staircase reads bb_early 900 ps after ref_dly rises and calls it at
mid-supply, as the logic's input bridge does, and the log counts the calls that were still part
way (1 or 2 of 36 at ss and ff). At 400 ps, as the search reads, the staircase met levels of
0.27 to 0.45 V near the flip at every corner.

=============== =========== =========== ===========
Figure          tt          ss          ff
=============== =========== =========== ===========
flip going up   -3.371      -4.780      -2.623
flip going down -3.572      -4.983      -2.823
hysteresis      +0.201      +0.203      +0.200
=============== =========== =========== ===========

These are from the schematic, in ps of ref_dly less fb_div (hand runs of the bench's functions,
build/runs/agree4/probe/hyst2_tt, hyst3_ss and hyst3_ff). The staircase steps 0.1 ps, so each
flip is known to 0.05 ps. The model's flip lies half the hysteresis below the midpoint after an
early call and half above it after a late one, and its bbpd_offset_ps is the midpoint. Only
the agree bench measures it (40 CPU seconds at a 0.8 ps span, 26 at 0.5 ps), so the model bench's
parameter files leave it at 0.
