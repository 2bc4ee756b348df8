Reference path tracking of the passives
=======================================

The ``ref_pd`` branch of ``gc_refbuf`` carries a resistor and a capacitor between its two
inverters, so that part of its delay follows rspread and cspread as the injection branch does.
With it, the realignment need stays inside the range of ``gc_dly``, with at least 10 % of the
range to spare at each end, at the three sign-off corners and at the four crossings of
doc/notes/crossings.rst.

Cause
-----

Realignment balances when ``gc_dly`` adds the divider's delay plus the bang-bang detector's
offset less the time by which ``ref_dly`` trails ``ref_inj`` at trim 0. The injection branch
copies the ring's ``inv2`` with its 2250 ohm resistor and the ``r2`` load, so the delay from
``ref`` to ``ref_inj`` is mostly RC (67.8 ps at tt, of which about 48 ps per unit of rspread
times cspread). The ``ref_pd`` branch was two small inverters (13.5 ps at tt), and ``gc_dly`` and
``gc_div`` are gates as well. When the passives and the transistors spread apart, ``ref_inj``
moves by about 38 ps against the rest of the path, and the need spanned 12.8 to 62.3 ps over
the crossings. At ff with the passives at 1.2 it exceeded the line's 50.4 ps range, and the
model ended in CAL_FAIL at trim 511.

The delays in this section and the next two come from the model bench's reference path deck
(``delay_table`` in benches/model.py, schematic with wire loads), run outside the bench with a
header written for each corner or crossing (build/runs/refbuf/probe, probe.py and variant.py).
At the design's own sizes this deck gives the model bench's reference path to 0.03 ps.

Why not a full copy
-------------------

A copy of the whole injection RC in the ``ref_pd`` branch tracks ``ref_inj`` to within 1.2 ps,
but it also delays ``ref_pd`` by the whole RC. ``gc_dly`` alone takes 53.8 ps at code 0 at tt,
while the divider's delay plus the detector's offset is 39.2 ps, so ``ref_dly`` would trail the
balance point at trim 0 and no code could bring it back. A copy scaled by one eighth (3 fins,
18 kohm, 2.71 fF, 3 fins) gave a need of -16.7 ps at tt, -27.2 ps at ss with the passives at 0.8
and -13.6 ps at ff with the passives at 1.2. A full copy needs a line whose delay at code 0 is
about 45 ps shorter.

The branch therefore carries about a quarter of the injection RC. That share moves ``ref_dly``
enough at the passives crossings, and it lets the need stay above 10 % of the range at ss with
the passives at 0.8, where ``ref_pd`` must arrive early. Strong gates on both sides of the RC
keep the gate delay of the branch small, and this helps most at ss, where that crossing sits.

Sizes
-----

========== ================== ============================================================
Element    Size               Reason
========== ================== ============================================================
Npb, Nnb   16 fins            on-resistance 0.46 to 0.69 kohm at ss, a tenth of Rpd, so
                              Rpd and Cpd set the edge
Rpd        9 kohm × rspread   with Cpd, a quarter of the injection branch's RC, centred
                              between ss and ff at their passives crossings
Cpd        0.75 fF × cspread  the share of the node's load that follows cspread
Npp, Nnp   16 fins            fast ``ref_pd`` edge into ``gc_dly``, least gate delay at ss
Cw_pd_c    cwire × cspread    local wire on the new node
========== ================== ============================================================

The two 16-fin gates replace 2-fin ones on ``ref``, so ``ref`` rises a little more slowly
behind its 200 ohm source. The delay from the source to ``ref_inj`` grows by 0.5 ps at tt (67.80
to 68.31 ps), 0.3 ps at ss with the passives at 0.8 and 0.6 ps at ff with the passives at 1.2.
Its shape is set by Rinj and Cinj and does not change.

Rpd was first set to 8 kohm. With the divider delays of the present ``gc_div`` that left the need
at 89.6 % of the range at ff with the passives at 1.2 (model bench, build/runs/refbuf/model_ff_rc12,
commit da464c3), so Rpd was raised to 9 kohm to centre the two passives crossings.

Results
-------

The model bench was run with ``signoff sim`` at the three sign-off corners and at the four
crossings (names as in doc/notes/crossings.rst), at commit 8bc7a4c. Later
commits change only comments and documents. Every delay is from the schematic, measured by the
model bench, and the range is code 511 less code 0 of its delay line table in the same run. The
trim is the model's, settled at N = 16 from a cold start. Run folders are under
build/runs/refbuf/.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Divider delay (ps)
     - Detector offset (ps)
     - ref_dly after ref_inj (ps)
     - Need (ps)
     - Range (ps)
     - Need, of range
     - Model's trim
     - Run folder
   * - tt
     - 42.63
     - -3.40
     - 12.30
     - 26.92
     - 53.65
     - 50 %
     - 254
     - model_tt_r9k
   * - ss
     - 61.60
     - -4.92
     - 15.03
     - 41.65
     - 63.88
     - 65 %
     - 331
     - model_ss_r9k
   * - ff
     - 31.73
     - -2.65
     - 14.55
     - 14.53
     - 50.11
     - 29 %
     - 146
     - model_ff_r9k
   * - ss_cold
     - 56.53
     - -4.15
     - 8.77
     - 43.61
     - 57.77
     - 75 %
     - none
     - model_ss_cold_r9k
   * - ff_hot_low
     - 38.41
     - -2.85
     - 21.39
     - 14.17
     - 57.49
     - 25 %
     - 124
     - model_ff_hot_low_r9k
   * - ss_rc08
     - 52.20
     - -4.34
     - 38.00
     - 9.87
     - 63.35
     - 16 %
     - 80
     - model_ss_rc08_r9k
   * - ff_rc12
     - 36.45
     - -2.85
     - -8.35
     - 41.95
     - 50.41
     - 83 %
     - 425
     - model_ff_rc12_r9k

The need lies between 16 and 83 % of the range, so at least 10 % of the range is left at each
end at every corner and crossing, and no ratio ends in CAL_FAIL. The nearest ends are 3.5 ps
at ss_rc08 and 3.4 ps at ff_rc12 from the 10 % lines. Before the change (commit 1a3a610, model
bench in build/runs/refbuf/base_model_ss and base_model_ff) the need was 55.2 ps (86 %) at ss
and 25.9 ps (52 %) at ff.

At ss_cold the model bench stopped in its noise budget, in the ``.noise`` run of the ring
(noise/ring_hold1, "Timestep too small", trouble with node band0). That deck holds only gc_dco
and its code drivers, and it is the operating point failure of the dco bench at ss and 0 °C in
doc/notes/crossings.rst. The bench had already measured the reference path and the detector's
offset. Its divider run had also ended, and the divider delay above was read from that run's
waveform (div/divider.txt) with the bench's own edge rule, outside the bench. The range was read
the same way from dly/table.txt. The model did not run there, so ss_cold has no trim.

The loop bench at tt (build/runs/refbuf/loop_tt_r9k, schematic with the settling run's
behavioural ring and divider) met every loop row.

=================================  ==========  ==============
Figure                             tt          Limit
=================================  ==========  ==============
locked in all three runs           1           1
settled trim                       209         0 to 511
trim margin                        40.9 %      ≥ 10 %
period error                       0.81 ps     ≤ 3 ps
reference spur                     -55.2 dBc   ≤ -35 dBc
power, analog blocks               0.454 mW    ≤ 8 mW
output duty cycle                  49.9 %      45 to 55 %
worst e_k                          0.54 ps     < T/8
detector and code signs right      1           1
gc_apd's flip on the loop's edges  -0.17 ps    ±0.5 ps
=================================  ==========  ==============

The loop bench took 39.2 minutes wall and 53.6 CPU minutes. Its settling run stalled at the
40, 30, 20, 6 and 5 ps steps and settled at cycle 276.

The dly bench at the three corners (dly_tt_r9k, dly_ss_r9k, dly_ff_r9k, schematic) met every
row. See doc/notes/dly-line.rst for its figures.

Side effects
------------

The cold start moves with the settled trim, because the sequencer starts trim at 256. It is
now 4.75 µs at tt, 10.85 µs at ss, 10.60 µs at ff, 10.12 µs at ff_hot_low, 17.80 µs at ss_rc08
and 9.14 µs at ff_rc12, against the stretch limit of 10 µs (17.87 µs at ss and 7.46 µs at ff
before). The estimate of gc_refbuf's jitter an edge rises from 0.081 to 0.085 ps at ss and from
0.050 to 0.053 ps at ff (0.070 ps at tt), against 0.2 ps. The estimate kicks only
``inj_a``, ``inj_b`` and ``ref_inj``, so the noise of the ``ref_pd`` branch itself is not in it,
as before.

What was not run
----------------

* The loop bench at ss, ff and the crossings, so their trim margins are the model's only.
* The dco, apd and div benches, which also hold gc_refbuf. Only ``ref``'s load changed for them.
* The agree bench.
