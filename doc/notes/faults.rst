Planted faults
==============

A planted fault is a slip that a designer could make, kept as a patch in ``tests/faults/``.
signoff applies each patch with ``patch -p1`` to a copy of the project and runs the check that
the fault's ``[[fault]]`` entry in ``signoff/gullclock.toml`` names. The check must fail on the
copy where it passes on the clean design, and a crashed bench does not count as a catch. The
first lines of every patch say that it is a deliberate test bug.

============ ================ ======================================== =======================
Fault        File             Slip                                     Caught by
============ ================ ======================================== =======================
trim_sign    rtl/gc_trim.sv   the realignment vote has its sign        ``make test-rtl``, which
                              reversed, so apd_early = 1 raises trim   prints "gc_loopf and
                                                                       gc_trim checks failed"
apd_fb_input blocks/gc_apd.sp the pmos of the fb input inverter has 3  row apd_systematic (apd
                              fins where the ref input's has 2         bench)
============ ================ ======================================== =======================

Detector fault
--------------

``gc_apd`` compares cmp_ref and cmp_fb through two input inverters of 2 fins each, and its
offset with no mismatch is the mux's alignment as the detector sees it. The patch gives the fb
inverter's pmos 3 fins, as if one side of the matched pair had been resized alone, and leaves
its comment calling it the same as the ref input. fb_n is then pulled up harder than ref_n,
and the flip with no mismatch moves by 1.1 ps at tt, 1.7 ps at ss and 0.8 ps at ff. The
entry names ``apd_systematic``, which the patched design misses at tt and ss. It misses the
seeded offset ``apd_offset`` too at ss.

The clean figures are from the CI run of commit 49c9836. The faulted figures are from ``signoff
sim signoff/gullclock.toml apd --corner C`` on a copy of the project with the patch applied,
in ``build/runs/faults/apdA_C``. Both come from the schematic.

==============================  ==========  ==========  ==========  ===============
Figure (apd bench)              tt          ss          ff          Limit
==============================  ==========  ==========  ==========  ===============
offset_nominal_ps, clean        -0.17       +0.20       -0.41       within ±0.5
offset_nominal_ps, faulted      +0.96       +1.87       +0.37       within ±0.5
offset_ps, clean                0.97        0.99        0.97        ≤ 2
offset_ps, faulted              1.46        2.65        0.74        ≤ 2
==============================  ==========  ==========  ==========  ===============

With 4 fins in place of 3 the flip moved by 1.8 ps at tt. That was not kept, because at ss,
where 3 fins already move it by 1.7 ps, it would come near the ±3 ps span of the bench's
search, and a flip outside the span stops the bench.

Cost in sign-off
----------------

``fails = "spec:apd_systematic"`` runs the apd bench on the patched copy at tt, ss and ff. The
bench runs one ngspice process. The CPU minutes below are the user and system time of the whole
``signoff sim`` command for the patched copy, on the shared machine at a load of 8 to 10.

======  ===========  ============
Corner  CPU minutes  Wall minutes
======  ===========  ============
tt      4.7          4.9
ss      4.8          4.9
ff      4.3          4.3
======  ===========  ============

A third part of ``fails`` does not narrow a row to one corner. signoff hands the text after
``spec:`` to the spec check as the item. With ``spec:dly_step:tt`` the check judged nothing and
ended in an error, and with ``spec:dly_step/tt`` it still ran the bench at all three corners.

A run that includes the spec check takes the clean figures from that check, so there a fault
costs only its patched rows. This was seen with ``--only spec,faults`` on a copy whose
configuration held the logic bench alone. ``signoff run --only faults`` has no spec check to
take them from, so it also runs every row of the specification on the clean copy (its
``clean-spec`` run) and costs as much as a whole run. To check a patch while you work, apply
it to a copy and run its bench with ``signoff sim`` instead. On a copy whose configuration held
the apd bench alone, ``signoff run --only faults -j 2`` passed both entries in 28.4 minutes
and 28.4 CPU minutes, of which the patched apd run took 852 s of wall time and the
``clean-spec`` run of the apd bench most of the rest.

A delay-line fault was also built and run: the load of trim bit 7 copied from bit 6's line,
64 fins in place of 128. It fails ``dly_step`` by far (6.79 / 8.08 / 6.33 ps at tt / ss / ff
against 0.499 ps, runs ``build/runs/faults/dly_a_C``), but the dly bench costs 4.6 / 6.0 /
14.7 CPU minutes at tt / ss / ff on two ngspice processes, so the detector fault took its
place.

Model fault
-----------

No circuit fault that moves a row of the model is built yet. The model bench's rows have wide
margins at every corner (CI run of commit 49c9836):

======================  ===============  ==========
Row                     Worst figure     Limit
======================  ===============  ==========
loop_bw                 0.97 MHz (ss)    ≤ 25 MHz
jitter (estimate)       0.61 ps (ss)     ≤ 3.5 ps
temp_ramp_slips / lock  0 / 0            0 / 0
lock_all_n              0                0
======================  ===============  ==========

The fine DAC's half-span is at least five times the 0 to 100 °C drift, so the ramp moves fine by
only about 380 of 4095 codes at ff. The model alone was run on the model bench's parameter files
of tt, ss and ff with their DCO tables changed by hand, which shows how large a change a circuit
slip would have to make. These runs are of the model, not of a circuit, and are in
``build/runs/faults/modelexp``.

===========================================  ======  ================================
Change to the DCO table                      Corner  Model result
===========================================  ======  ================================
fine span about code 0 scaled by 0.3 or 0.2  ff      4 of 6 ratios do not lock (ACQ
                                                     times out, then CAL_FAIL)
fine span scaled by 0.1 or 0.07              ff      no ratio locks
100 °C periods 8 % longer                    ff      ramp held, fine ends at code 370
100 °C periods 15 % longer                   ff      1 slip, 1 loss of lock
100 °C periods 15 % longer                   tt      ramp held, fine ends at code 292
100 °C periods 15 % longer                   ss      2 ratios do not lock
===========================================  ======  ================================

A fine DAC slip therefore shows as ratios that do not lock from cold, which ``lock_all_n``
exists to catch. The model run counted each of those as a failed check and exited 1, so the
model bench failed as a whole, and signoff does not count that crash as a catch. It now counts
a ratio that does not lock in ``n_unlocked`` alone; it still fails when N = 16 itself does not
lock, because cold_start_us, the ramp, the jitter and the bandwidth all start from that lock.

One circuit slip was then tried on ``gc_dco``: the three thermometer cells of the fine DAC at
0.73792 fF in place of 7.3792 fF, a decimal point slipped in one line and copied to the other
two. At tt the model bench ran through with every ratio locked (n_unlocked 0), loop_bw 0.32 MHz
against 0.83 MHz clean and a cold start of 16.7 µs against 6.7 µs, so no binding row moved past
its limit (loop_bw has only a ceiling, and cold_start is a stretch row). At ff the bench
stopped before the model ran, because the measured bands no longer reached 250 ps at fine 2048
(runs ``build/runs/s11/ff_model_tt`` and ``ff_model_ff``, schematic). That slip was therefore
not kept. A ramp failure needs
about 10 % of added drift at ff. The ring's delay is set mostly by its series resistors, so a
device slip moves the drift little: with ``gc_dco``'s middle inverter in the sram flavour the
drift at ff, band 24, fine 2048 was 1.4 % (2.2 % clean), with the fb inverter in sram -2.2 %,
and with every device in sram -6.0 % (single ring runs at 0 and 100 °C, schematic, in
``build/runs/faults/drift``).

The own row ``model_ref_jitter`` (0.081 ps at ss against 0.2 ps) cannot take a ``gc_refbuf``
slip either. Each of its nodes would have to switch about three times slower to triple the
jitter, which delays ref_inj by tens of picoseconds, and the model at ss with ``ref_path_ps`` 10
ps lower already leaves N = 18 unlocked (TRIM times out four times in band 0, then CAL_FAIL), so
the model run fails there too.
