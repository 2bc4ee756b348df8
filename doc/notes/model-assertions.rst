Model checks that can fail
==========================

The model testbench (``model/gc_model_tb.sv``) checks every locked reference cycle against
what the model puts out. Three of its checks could not fail on their own. The N-edge check
compared the model's own count of edges between injections with N, which the model's divider
loop makes true by construction. The sel check placed the window a typed-in quarter period
either side of the Nth edge, so it reduced to the e_k check. The codes were checked only for N
in range. Each check now reads what the model or the logic produces and is shown to fail on a
case built to break it.

Checks in a locked cycle
------------------------

========================= ===============================================================
Check                     What it reads
========================= ===============================================================
N output edges            The model lists the time of every output edge it makes. The
                          testbench counts them from half a ring period before one
                          reference edge to half a period before the next, and needs
                          exactly N, every two of them T/2 to 3T/2 apart.
sel clear of fb           The model places sel's open ``sel_open_ps`` after the fb fall
                          ahead of the Nth rise and its close ``sel_close_ps`` after the
                          injected edge, both measured by the model bench. Each of the
                          four distances (open after the fall, open before the ring's own
                          Nth rise, close after that rise, close before the fb fall that
                          the injected edge makes) must be at least T/8.
fine and trim off ends    ``locked`` must never be high with fine at 0 or 4095 or trim at
                          0 or 511, in any state.
========================= ===============================================================

The fb fall after an injection is placed ``fb_high_ui`` of a period after the injected edge,
moved by the ring's carry as its next rise is. With e_k near zero in lock the carry term is a
fraction of a ps.

Window run
----------

The model bench measures the window in the run that gives ``div_delay_ps``. gc_div counts
N = 16 on gc_dco's ck with inj_en high, and ref_inj comes from gc_refbuf driven by a copy of
fb_div, so every window injects a late edge whatever the divider's phase after power-up. The
open follows fb's fall and the close follows the injected edge, so neither delay depends on
that lateness.

Figures at tt from the schematic, band 8 and fine 2048 (run build/runs/model/model_tt1, ring
period 250.77 ps):

=============================================== =========
Figure                                          Value
=============================================== =========
sel open after the fb fall (``sel_open_ps``)    62.58 ps
sel open before the Nth fb rise                 66.14 ps
ref_inj after the Nth fb rise (the late edge)   105.62 ps
sel close after ref_inj (``sel_close_ps``)      55.88 ps
fb fall after ref_inj                           139.40 ps
fb high time (``fb_high_ui``)                   0.486
fb_div after the Nth fb rise (``div_delay_ps``) 43.91 ps
=============================================== =========

The former run, with injection off, gave 42.63 ps for ``div_delay_ps`` (build/runs/model/
model_tt0), so fb_div comes 1.28 ps later in an injected cycle. A first version of the window
run drove the reference from fb_div through an inverter, whose load added another 0.34 ps, so
the reference now copies fb_div through a controlled source.

For this 105.6 ps late reference the model places the fb fall 159.8 ps after ref_inj with the
carry and 122.0 ps without it, against 139.4 ps in the schematic, because the carry of -0.358
is read five periods after the injection and builds up over the first of them. At the e_k of a
locked loop (a few ps) the difference is well under 1 ps. At the sel check's own limit, e_k of
T/8, it would be about 5 ps of the close's 66 ps.

With these delays the model passed every check at each corner (runs build/runs/model/
model_tt1, model_ss1 and model_ff1, schematic for the window and model for the rest):

=============== =========== =========== ===========
Figure          tt          ss          ff
=============== =========== =========== ===========
ring code       band 8      band 1      band 24
sel_open_ps     62.58       71.46       54.49
sel_close_ps    55.88       75.84       44.20
fb_high_ui      0.486       0.493       0.482
div_delay_ps    43.91       63.26       32.87
failed checks   0           0           0
n_unlocked      0           0           0
cold_start_us   5.40        11.45       29.68
ramp_slips      0           0           0
ramp_lock_lost  0           0           0
rj_ps           0.467       0.545       0.442
loop_bw_mhz     0.460       0.723       0.370
=============== =========== =========== ===========

The ramp figures sum a ramp from 0 to 100 °C and one from 100 to 0 °C. rj_ps is an estimate
from the noise budget's sources. The cold start misses its 10 us stretch at ss and ff, as
before these changes (the pending row on the cold start's trim).

Each check fails on its own case
--------------------------------

``tests/test_model.py`` builds the testbench around ``rtl/`` and around a copy of it whose lock
detector never reports a loss, with the typed-in nominal parameters, and runs:

============================== ============================================= ===============
Case                           Result                                        Check that fails
============================== ============================================= ===============
cold start, N = 16             0 failed checks
the count from cycle 3000      17 output edges in a reference cycle          N output edges
runs to N + 1 (model option    (the injection also comes early, so sel
``count_fault_cycle``)         closes 10 ps before the Nth rise and e_k
                               reads 250 ps)
sel_open_ps 10                 open 10.0 ps after the fall                   sel clear of fb
sel_open_ps 118.5              open 10.0 ps before the Nth rise              sel clear of fb
sel_close_ps 10                close 9.3 ps after the Nth rise               sel clear of fb
sel_close_ps 111.1             close 9.8 ps before the fall                  sel clear of fb
ring speed drifting 4 ppm a    rtl: lock lost, 0 failed checks;              fine off ends
cycle from a warm lock         never-lost copy: fine 0 while locked
reference path 3 ps longer     rtl: lock lost, 0 failed checks;              trim off ends
with trim balanced near code 5 never-lost copy: trim 0 while locked
============================== ============================================= ===============

Each sel case breaks one of the four distances by placing it 10 ps from its fb edge, and the
failure names that distance as the least while the other three stay above T/8.
