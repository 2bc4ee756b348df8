Reference path and output buffer
================================

This note covers the realignment delay line (``gc_dly``), the reference buffer (``gc_refbuf``)
and the output buffer (``gc_obuf``). All figures below come from the schematic with its wire
loads.

Delay line
----------

``gc_dly`` is a non-inverting line of four inverters. The second inverter drives node ``y``,
which carries nine pmos loads weighted 1 to 256 fins. Each load has its gate on ``y`` and its
source, drain and well on its bit's load node (``l0`` to ``l8``). A high bit puts the load in
inversion while ``y`` is low, so the rising edge of ``y`` (and of ``out``) slows down. A higher
code therefore gives more delay.

Each trim pin drives only the gates of a small inverter, and a second inverter holds the load
node. The logic output that holds the code carries no charge from the line, so the delay does
not depend on it (doc/notes/dly-trim-loads.rst). From ``trim2`` up each bit is a whole number of
units of a 4-fin load, a 1-fin inverter pair and one wire load on the load node.

All loads are the same device at l=20n, so the bit weights follow nfin at every corner and the
line stays monotonic without calibration. MOS loads also carry no cspread, so the range varies
less over the corners than ideal capacitors would. The falling edge of ``out`` is delayed as
well, but nothing in the loop uses it.

.. list-table:: gc_dly ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - reference from ``gc_refbuf.ref_pd``, rising with ``ref``
   * - out
     - output
     - ``ref_dly``, drives the clock pin of ``gc_bbpd``
   * - trim0 .. trim8
     - input
     - binary code from the logic, gate load only (2 fins on trim0 to trim5, 4, 8 and 16 fins
       on trim6, trim7 and trim8)
   * - vdd, vss
     - supply
     -

Change the code in the middle of the reference cycle, as the logic does. A code change kicks
``y`` through the loads, and ``y`` settles back with a time constant of about 54 ps at ss, so a
large change needs about 450 ps before the next edge.

Reference buffer
----------------

``gc_refbuf`` splits the reference into three branches. Each has its own first stage on ``ref``,
so a load on one output does not move the edges of the others.

The injection branch copies the end of the ring in ``gc_dco``. A 24-fin inverter, a
2250 ohm resistor and 21.7 fF stand in for ``inv2``, its series resistor ``Rr2`` and the load on
``r2`` at the 4 GHz code at tt. The last stage is a copy of ``inv3`` (24/24 fins). ``ref_inj``
carries a replica of the divider's fb input inverter (2/2 fins), so that it sees the same load
as ``fb`` once ``NAND_B`` and the aperture detector are connected. If the end of the ring in ``gc_dco`` changes,
this copy must change with it.

``ref_pd`` is two 16-fin inverters from ``ref`` with 9 kohm and 0.75 fF between them, and
rises with ``ref``. The resistor and capacitor give it about a quarter of the injection branch's
RC, so the realignment need follows the passives (doc/notes/refbuf-path-tracking.rst). ``lck`` is one inverter from ``ref``
and is the inverted reference for the logic.

.. list-table:: gc_refbuf ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref
     - input
     - reference, 0 to vdd, 25 ps edges behind 200 ohm
   * - ref_inj
     - output
     - to ``gc_dco.ref_inj`` (NAND_B pin A) and ``gc_apd.ref``
   * - ref_pd
     - output
     - to ``gc_dly.in``
   * - lck
     - output
     - inverted reference, clocks the logic (about 0.5 fF)
   * - vdd, vss
     - supply
     -

Output buffer
-------------

``gc_obuf`` is four inverters tapered 2, 5, 12 and 28 fins into 20 fF. Its first stage is a
small load on ``ck``. The buffer moves the duty cycle of ``ck`` by less than 0.4 points at every
corner, so the output duty cycle is set by the ring.

Device count
------------

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Budget
   * - gc_dly
     - 53
     - 30
   * - gc_refbuf
     - 12
     - 24
   * - gc_obuf
     - 8
     - 10

Running the delay line bench
----------------------------

Run the bench for one corner from the project root::

    signoff sim signoff/gullclock.toml dly --corner tt --out build/runs/dly/tt

``benches/dly.py`` drives ``gc_dly`` from a copy of the ``ref_pd`` branch of ``gc_refbuf``,
loads ``out`` like the ``gc_bbpd`` clock pin and adds the block-to-block wires. Every trim bit
comes through the kit's ``BUFx2_ASAP7_75t_R`` on its own supply. Each code is one short
transient from the operating point at that code, with the reference edge at 20 ps, and the run
ends once ``ref_dly`` is above 90 % of the supply. The codes run in eight ngspice runs of 64
codes, two at a time. The delay is measured from ``ref_pd`` to ``ref_dly`` at mid-supply on the
rising edge. The table of all 512 delays is written to ``dly_table.csv`` in the run folder for
the model.

.. list-table:: dly bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - range_ps
     - delay at code 511 less delay at code 0
   * - step_max_ps
     - largest absolute change between adjacent codes
   * - monotonic
     - 1 when every step is positive
   * - delay0_ps
     - delay at code 0
   * - bench_minutes
     - wall time of the bench

The deck uses ``reltol=1e-4`` and KLU. With the default tolerance the solver adds up to 0.1 ps
of noise to single steps, which is as large as the step itself. The operating point needs a
fallback at a few codes (doc/notes/bench-operating-point.rst), and the run time is covered in
doc/notes/dly-bench-time.rst.

The figure arithmetic is covered by the unit tests, which you can run without a simulator::

    python3 -m pytest -q tests/test_benches.py tests/test_dly.py

Results
-------

Figures from the dly bench (schematic), each run with ``signoff sim`` at its corner into
build/runs/refbuf/ (dly_tt_r9k, dly_ss_r9k, dly_ff_r9k), with the RC in the ``ref_pd`` branch at
commit 8bc7a4c.

.. list-table::
   :header-rows: 1

   * - Corner
     - delay0_ps
     - range_ps
     - step_max_ps
     - monotonic
   * - tt, 0.70 V, 25 C
     - 53.93
     - 53.72
     - 0.113
     - 1
   * - ss, 0.665 V, 100 C
     - 75.88
     - 64.06
     - 0.133
     - 1
   * - ff, 0.735 V, 0 C
     - 40.49
     - 50.17
     - 0.108
     - 1

Against the earlier runs with two plain inverters in the ``ref_pd`` branch (build/runs/dlyfast/),
the delay at code 0 moves by -0.03 to +0.43 ps and the range and the largest step by less than
0.01 ps.

The specification asks for at least 40 ps of range and steps under 0.5 ps. The design target of
0.25 ps for the step at ss is met. The temperature and supply crossings and the doubled wire
loads were run for the first line only, whose loads sat on the trim pins. They have
not been rerun for the present line.

Reference buffer and output buffer checks
------------------------------------------

These were run in standalone decks, not in a signoff bench. ``ref_inj`` was loaded by
``gc_dco`` (NAND_B pin A, with sel high), a 2/2 inverter for the ``gc_apd`` input and 0.6 fF of
wire. ``fb`` was taken from the free-running ring with the same loads and the divider's input
inverter, at fine 2048 and the band nearest 4 GHz at that corner.

.. list-table:: Rise times, 20 to 80 %
   :header-rows: 1

   * - Corner
     - Band
     - ref_inj (ps)
     - fb (ps)
     - Difference
   * - tt
     - 6
     - 15.45
     - 15.80
     - -2.2 %
   * - ss
     - 0
     - 23.65
     - 20.90
     - +13.2 %
   * - ff
     - 23
     - 10.78
     - 13.27
     - -18.8 %

The match is within 5 % at tt only. Part of the band capacitance sits on ``r2``, so the edge into
``inv3`` slows as the band in use moves toward the slow end (band 0 at ss, band 23 at ff), while
the copy in ``gc_refbuf`` holds one load. A single ``Cinj`` cannot serve all corners (17.4 fF
matches at ss and 32.5 fF at ff). Moving the band capacitors off ``r2`` in ``gc_dco`` would
leave only the fine load there, which sits near mid-code in lock.

.. list-table:: gc_obuf on the free-running ring into 20 fF
   :header-rows: 1

   * - Corner
     - Frequency (GHz)
     - Duty of ck (%)
     - Duty of out (%)
     - Power (uW)
   * - tt
     - 4.31
     - 50.3
     - 50.3
     - 64
   * - ss
     - 3.46
     - 50.2
     - 49.8
     - 50
   * - ff
     - 5.38
     - 50.5
     - 50.6
     - 80

Settled trim
------------

The loop settles where ``ref_dly`` trails ``ref_inj`` by the divider's fb to ``fb_div`` delay
plus the setup offset of ``gc_bbpd`` (3 to 5 ps). The table gives the delay from ``ref_inj`` to
``ref_dly`` at the ends of the code range, measured in a deck with ``gc_refbuf``, ``gc_dly``,
``gc_bbpd`` and ``gc_dco``, and the fb to ``fb_div`` delay of ``gc_div`` on the free-running
ring.

.. list-table::
   :header-rows: 1

   * - Corner
     - At code 0 (ps)
     - At code 511 (ps)
     - fb to fb_div (ps)
     - Estimated settled code
   * - tt
     - 7.6
     - 62.0
     - 31.4
     - about 255 (50 %)
   * - ss
     - 11.2
     - 76.1
     - 47.0
     - about 320 (63 %)
   * - ff
     - 9.7
     - 60.5
     - 22.6
     - about 155 (30 %)

These are estimates from blocks that were still changing. The loop bench measures the settled
code itself (``trim_margin_pct``). If the delay of ``ref_inj`` or of the divider moves, two
inverters added to or taken from the ``ref_pd`` branch shift the settled code by about 65 codes
at tt.
