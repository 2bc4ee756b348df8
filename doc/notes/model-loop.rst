Loop model
==========

The loop model is a real-number SystemVerilog model of the ring, the injection mux, the divider
and both detectors, closed around the real logic in ``rtl/`` and simulated in Verilator. It
computes the edges of one reference cycle at a time from the architecture's equations, so a
cold start of several thousand reference cycles takes well under a second and a 10 ms
temperature ramp about 20 seconds. Figures from it are model figures, and its random jitter is
an estimate from the noise budget's sources.

How a cycle is computed
-----------------------

The model runs once a reference cycle, 1 ps before the lck rise that samples the detectors. It
advances the ring from the previous lck rise to this one with the codes that the logic set at
the previous rise, so a code change falls in the middle of a reference cycle and the injected
cycle's error follows

   e_k = (N/2)(T_k-1 + T_k) - T_ref,   T = 1/f_dco(band, fine, temperature)

The period is quadratic in fine through the periods at codes 0, 2048 and 4095, linear in band
between the measured bands, and linear in temperature between the two measured ends (and
beyond them). An edge in flight when the code changes keeps the share of its period that has
already run.

The divider counts N ring edges and takes N and ``inj_en`` at the start of each count. With
injection on, sel opens ``sel_open_ps`` after the fb fall ahead of the ring's own Nth rise, the
fall coming ``fb_high_ui`` of a period after the rise before it. A reference edge that arrives
while the window is open is passed at once, and the ring waits for it. A
reference edge that arrived within half a reference period before the open is still high, so it
is passed at the open. The next count starts from the injected edge plus the mux residue, moved
by ``injection_carry`` times the ring's own Nth rise less the injected edge, because the
transistor ring keeps part of its own phase across an injection (model-injection-carry.rst).
sel closes ``sel_close_ps`` after the passed reference edge, and fb falls again ``fb_high_ui``
of a period after the injected edge. With injection off, the ring's own Nth edge passes and the
ring runs on.

The detectors decide as follows.

================ =======================================================================
Detector         Decision
================ =======================================================================
gc_bbpd          ``bb_early`` = 1 when ``fb_div`` is high as ``ref_dly`` rises, that is when
                 e_k < m with m = ref_path_ps + dly(trim) - dly(0) - div_delay_ps -
                 bbpd_offset_ps, and e_k > m - (width of the ``fb_div`` pulse)
gc_apd           ``apd_early`` = 1 when the passed reference edge leads the ring's own Nth rise
                 by more than -apd_offset_ps, so e_k > -o_apd. It decides only in a cycle
                 with an injection and otherwise holds its last decision.
================ =======================================================================

``fb_div`` rises ``div_delay_ps`` after the ring's own Nth rise and is held for floor(N/2)
ring periods, as ``gc_div`` makes it (model-acq-detector.rst). A fixed width of K periods is a
study option, ``fb_div_cycles=K``. Each ``fb_div`` rise of a cycle is replayed to the logic as a
short pulse just after the lck rise, which is enough for the band-search counter.

Noise
-----

Every source has its own fixed seed, so a run repeats exactly. ``+noiseless`` turns all of them
off.

================= =====================================================================
Source            How it enters
================= =====================================================================
ring thermal      a normal draw of ``ring_thermal_ps`` on every ring period, so the error
                  of the kth edge after an injection grows as the square root of k
ring flicker      a period offset held for one reference cycle, the sum of ten first-order
                  sections with corners 300 Hz times powers of 4, which gives a 1/f
                  spectrum in between. It is scaled so that its change from one reference
                  cycle to the next has the rms ``ring_flicker_ps``.
reference path    a normal draw of ``ref_jitter_ps`` on every reference edge
================= =====================================================================

Parameters
----------

The model reads a plain text file of lines ``key value ...`` with ``#`` comments. The model
bench writes it from the block benches at its corner. ``tests/cases/model_nominal.params`` holds
typed-in nominal values from the first loop's tt figures for the logic testbench, and it is
not a corner's simulation. ``model/params.py`` checks every line and stops on a missing key, a
repeated key, an unparsed line or a value outside its physical range, then writes the flat
table that the testbench reads.

=============== ===================================================================
Key             Value
=============== ===================================================================
corner          name of the corner
vdd             supply in V
temp_c          start temperature in C
n               divide ratio of the run, 14 to 19
ref_period_ps   reference period (4000)
dco_band        TEMP_C BAND and the periods in ps at fine 0, 2048 and 4095. Bands 0 and 31
                and the same bands at exactly two temperatures must be given.
dco_centre      TEMP_C BAND and the period in ps at fine 2048 of a band without a
                dco_band row, optional, at both temperatures of dco_band. It scales
                the band's interpolated row, and the bands between, to that period.
dly_ps          CODE DELAY_PS. Codes 0 and 511 must be given, and delay must not fall.
div_delay_ps    fb's Nth rise to fb_div's rise
bbpd_offset_ps  setup offset of the bang-bang flop
apd_offset_ps   flip of the aperture detector
mux_residue_ps  ref_inj path less fb path through the mux
injection_carry share of the ring's own phase (its Nth rise less the injected edge) that
                the next count keeps, -1 to 1. 0 is a ring restarted whole at every
                injection.
ref_path_ps     ref_pd path less ref_inj path at trim code 0
ring_thermal_ps rms white jitter per ring period
ring_flicker_ps rms change of the flicker period offset from one reference cycle to the next
ref_jitter_ps   rms jitter on each injected edge
sel_open_ps     sel's rise after the fb fall ahead of the Nth rise
sel_close_ps    sel's fall after the injected reference edge (ref_inj)
fb_high_ui      fb's high time as a share of the ring period
=============== ===================================================================

Checks
------

The testbench checks every reference cycle. A failed check prints a line that starts with
``FAIL`` and counts in ``failures``.

* While locked in TRACK (N steady for two cycles):

  - exactly one injection in the cycle
  - N output edges from half a ring period before one reference edge to half a period before
    the next, counted by the testbench from the edge times that the model puts out, every two
    of them between T/2 and 3T/2 apart
  - each sel edge at least T/8 inside its fb phase: the open after the fb fall and before the
    ring's own Nth rise, the close after that rise and before the fb fall that the injected
    edge makes
  - ``|e_k| < T/8``

* ``locked`` never high with injection off, and never high with fine at 0 or 4095 or trim at
  0 or 511.
* N within 14 to 19 whenever injection is on.
* ACQ hands over to INJECT only with N·T within T_ref/64 of T_ref, the error that a count of
  exactly 64 allows.
* After a deliberate fault (the ring step of the relock case), ``locked`` falls within 320
  cycles. The lock detector needs four 64-cycle windows to see a fault, so until ``locked``
  falls the three edge checks of a locked cycle give way to this bound.

A slip is a reference cycle without exactly one injection while injection is on, counted once
the loop has first locked.

Running it
----------

You can run all model scenarios at a parameter set with::

   python3 model/run_model.py PARAMS OUTDIR

It builds the testbench once in ``OUTDIR/build`` and prints these figures.

================ ================================================================
Figure           Scenario
================ ================================================================
n_unlocked       cold start at N = 14 to 19 that does not lock in 50 000 cycles
cold_start_us    reset released to locked in TRACK at the file's N and temperature
ramp_slips       slips from 0 to 100 C at 10 C/ms (2.5 million cycles)
ramp_lock_lost   falls of ``locked`` from the first lock at 0 C through the ramp
rj_ps            integrated jitter 10 kHz to 100 MHz of all output edges over 2^17
                 reference cycles in lock, an estimate from the noise sources
loop_bw_mhz      tracking bandwidth from 2048 reference period steps between -0.1 and
                 +0.1 ps, 300 cycles apart
================ ================================================================

The jitter is computed from the time error of every output edge against an ideal clock at
T_ref/N, with its mean and frequency offset removed, through a Hann-windowed periodogram. The
same run without noise is printed beside it as the dither and spur part, which is not random
jitter.

The bandwidth comes from the mean response of e_k over the first 150 cycles after each step.
A p^k + C is fitted to it, and the bandwidth is f_ref·ln(1/p)/2π. The constant takes up a small
slow tail from the realignment loop. The steps are kept near a tenth of the noise on e_k, so
that the noise dithers the bang-bang detector into a linear gain and the result is the
bandwidth of normal tracking.

A figure that needs lock is not printed when the loop does not lock, and the run then exits
non-zero. ``--plusarg KEY=VALUE`` passes a testbench option for a study (for example
``fb_div_cycles=8``, a divider that holds ``fb_div`` for 8 ring periods), and every figure of
such a run is labelled as a study.

Results
-------

``model/run_model.py`` with ``tests/cases/model_nominal.params`` (typed-in values, not a corner's
simulation), the half-duty divider as a study (``--plusarg fb_div_cycles=0``, ``fb_div`` held
for floor(N/2) ring periods, not built in ``gc_div`` yet) and the loss-of-lock rule of
logic-loss-of-lock.rst. These are model figures of a study. With the divider as built, only
N = 16 locks from cold (n_unlocked = 5).

=============== ============ ===============================================================
Figure          Value        Note
=============== ============ ===============================================================
n_unlocked      0            every N from 14 to 19 locks from cold (model-acq-detector.rst)
cold_start_us   6.50         N = 16, 25 °C
ramp_slips      0            0 to 100 °C at 10 °C/ms
ramp_lock_lost  0
rj_ps           0.446 ps     estimate from the noise sources of the file, which are typed
                             in. The same run without noise gives 0.029 ps of dither and
                             spurs, which is not random jitter.
loop_bw_mhz     0.62 MHz
=============== ============ ===============================================================

The run took 90 s on one core, 33 s of it for the Verilator build.

With the divider's first one-period ``fb_div`` only N = 16 locked, and with the first
loss-of-lock rule the ramp, jitter and step runs lost lock on flicker noise
(model-lock-noise.rst), so rj_ps and loop_bw_mhz were not measured before.

Other scenarios
---------------

For a comparison with a transistor run, scenario ``warm`` writes band, fine and trim presets
(``+band= +fine= +trim=``), restarts warm from INJECT, waits ``+settle=`` cycles and then moves
the reference by ``+phase_step_ps=`` once and by ``+freq_step_ps=`` every cycle from then on.
``+ring_step=`` scales the ring period by 1 plus that fraction at the same cycle. lck does not
follow the reference in the model, so a frequency step can only run for as many cycles as keep
the reference edge within about 2000 ps of its place.
With ``+cycles=FILE`` every scenario writes one line a cycle: cycle, state, band, fine, trim,
N, inj_en, locked, e_k in ps (0 without an injection), reference offset in ps, temperature,
``bb_early`` and ``apd_early``.

The logic bench, ``benches/logic.py``, builds the same testbench and runs its cases with the
nominal parameters:

======================= ============================================================
Case                    Pass condition
======================= ============================================================
cold_start_n16          lock at N = 16 from reset, then hold lock for 2000 cycles
lock_nN                 the same at N = 14, 15, 17, 18 and 19, written through the N
                        register
cal_fail                DCO scaled so that band 31 at fine 4095 is 10 % too fast: CAL_FAIL
                        with injection off, held, and reported in the status register
lock_loss_and_relock    a 3 % jump of the ring period in lock: locked falls within 320
                        cycles, BAND with injection off, and lock again
n_refused               N = 20 and 13 written in lock: error bit set, N kept, lock held
n_write_restarts        N = 18 written in lock: BAND within 4 cycles, then lock at 18
band_search_end_0       DCO scaled so that band 0 is right: lock in band 0
band_search_end_31      DCO scaled so that band 31 is right: lock in band 31
acq_3pct_error          ring period raised 3 % on entering ACQ: lock, with the ACQ check
======================= ============================================================

It then runs the Icarus reset test ``tests/rtl/tb_reset.sv`` and relays its count. It prints
``failures``, ``cases`` and ``reset_unknowns``. Run it with::

   GC_RUN_DIR=build/runs/logic python3 benches/logic.py
