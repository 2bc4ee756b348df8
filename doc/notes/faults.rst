Planted faults
==============

A planted fault is a slip that a designer could make, kept as a patch in ``tests/faults/``.
signoff applies each patch with ``patch -p1`` to a copy of the project and runs the check that
the fault's ``[[fault]]`` entry in ``signoff/gullclock.toml`` names. The check must fail on the
copy where it passes on the clean design, and a crashed bench does not count as a catch. The
first lines of every patch say that it is a deliberate test bug.

============== ================== ====================================== =====================
Fault          File               Slip                                   Caught by
============== ================== ====================================== =====================
trim_sign      rtl/gc_trim.sv     the realignment vote has its sign      ``make test-rtl``, which
                                  reversed, so apd_early = 1 raises trim prints "gc_loopf and
                                                                         gc_trim checks failed"
dly_trim7_load blocks/gc_dly.sp   the load of trim bit 7 is bit 6's line row dly_step (dly bench)
                                  with its node renamed, 64 fins in
                                  place of 128
============== ================== ====================================== =====================

Delay line fault
----------------

Bit 7 of ``gc_dly`` switches a pmos load of 128 fins (32 units of 4 fins). The patch gives it
64 fins, as if the line had been copied from bit 6 and only its node renamed, and the comment
beside it reads 16 units to match. The line keeps its range, so ``dly_range`` still passes, but
every carry into or out of bit 7 now moves the delay by about 64 codes' worth of delay. The
largest step is the 255 to 256 carry, about 65 codes forward, and the carries 127 to 128 and
383 to 384 step back by about 63 codes, so ``dly_monotonic`` fails too. The entry names
``dly_step`` because it is the specification's row.

The clean figures are from the CI run of commit 49c9836. The faulted figures are from ``signoff
sim signoff/gullclock.toml dly --corner C`` on a copy of the project with the patch applied,
in ``build/runs/faults/dly_a_C``. Both come from the schematic.

=========================  ==========  ==========  ==========  ==========
Figure (dly bench)         tt          ss          ff          Limit
=========================  ==========  ==========  ==========  ==========
step_max_ps, clean         0.119       0.133       0.115       ≤ 0.499
step_max_ps, faulted       6.79        8.08        6.33        ≤ 0.499
range_ps, clean            53.72       64.06       50.17       ≥ 40
range_ps, faulted          47.28       56.42       44.13       ≥ 40
monotonic, faulted         0           0           0           1
=========================  ==========  ==========  ==========  ==========

Cost in sign-off
----------------

``fails = "spec:dly_step"`` runs the dly bench on the patched copy at tt, ss and ff. The CPU
minutes below are the user and system time of the whole ``signoff sim`` command for the
patched copy, on the shared machine at a load of 8 to 10. In ``signoff run signoff/gullclock.toml
--only faults -j 1`` the patched row took 679 s of wall time for the three corners.

======  ===========  ============
Corner  CPU minutes  Wall minutes
======  ===========  ============
tt      4.6          2.4
ss      6.0          3.2
ff      14.7         8.8
======  ===========  ============

The ff time repeats the slow ff runs of the clean bench (doc/notes/dly-bench-time.rst).

A third part of ``fails`` does not narrow a row to one corner. signoff hands the text after
``spec:`` to the spec check as the item. With ``spec:dly_step:tt`` the check judged nothing and
ended in an error, and with ``spec:dly_step/tt`` it still ran the bench at all three corners.

A run that includes the spec check takes the clean figures from that check, so there a fault
costs only its patched rows. This was seen with ``--only spec,faults`` on a copy whose
configuration held the logic bench alone. ``signoff run --only faults`` has no spec check to
take them from, so it also runs every row of the specification on the clean copy (its
``clean-spec`` run) and costs as much as a whole run. To check a patch while you work, apply
it to a copy and run its bench with ``signoff sim`` instead.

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

The fine DAC's half-span is about five times the 0 to 100 °C drift, so the ramp moves fine by
only about 380 of 4095 codes at ff. The model alone was run on the model bench's parameter files
of tt, ss and ff with their DCO tables changed by hand, which shows how large a change a circuit
slip would have to make. These runs are of the model, not of a circuit, and are in
``build/runs/faults/modelexp``.

===================================================  =====  ==================================
Change to the DCO table                              Corner Model result
===================================================  =====  ==================================
fine span about code 0 scaled by 0.3 or 0.2          ff     4 of 6 ratios do not lock (ACQ
                                                            times out, then CAL_FAIL)
fine span scaled by 0.1 or 0.07                      ff     no ratio locks
100 °C periods 8 % longer                            ff     ramp held, fine ends at code 370
100 °C periods 15 % longer                           ff     1 slip, 1 loss of lock
100 °C periods 15 % longer                           tt     ramp held, fine ends at code 292
100 °C periods 15 % longer                           ss     2 ratios do not lock
===================================================  =====  ==================================

A fine DAC slip therefore shows as ratios that do not lock from cold, which ``lock_all_n``
exists to catch. The model run counts each of those as a failed check and exits 1, so the model
bench fails as a whole, and signoff does not count that crash as a catch. A ramp failure needs
about 10 % of added drift at ff. The ring's delay is set mostly by its series resistors, so a
device slip moves the drift little: with ``gc_dco``'s middle inverter in the sram flavour the
drift at ff, band 24, fine 2048 was 1.4 % (2.2 % clean), with the fb inverter in sram -2.2 %,
and with every device in sram -6.0 % (single ring runs at 0 and 100 °C, schematic, in
``build/runs/faults/drift``).
