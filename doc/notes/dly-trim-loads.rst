Trim loads that depended on the code driver
===========================================

Cause
-----

The first ``gc_dly`` had each switched load as a pmos whose gate sat on ``y`` and whose source,
drain and well sat on the trim pin itself. A bit that is on holds the load in inversion while
``y`` is low, and on every rising edge of ``y`` the channel charge of that load leaves through
the trim pin. Behind an ideal source this costs nothing, so every bench that drove the codes from
ideal sources saw a clean line. Behind a real logic output the pin bounces on each edge, and the
load then looks smaller by an amount set by the driver's strength. The large bits lose more than
the small ones, so the major carries step backwards.

With the kit's ``BUFx2_ASAP7_75t_R`` on every bit, the old line gave these steps at tt (the dly
bench deck of the time with the old block, each code from its operating point):

.. list-table::
   :header-rows: 1

   * - Codes
     - Step behind ``BUFx2`` (ps)
     - Step behind ideal sources (ps)
   * - 31 to 32
     - +0.038
     - +0.104
   * - 63 to 64
     - -0.268
     - +0.119
   * - 127 to 128
     - -1.544
     - +0.108
   * - 255 to 256
     - -5.902
     - +0.102

The range fell from 54.4 ps to 48.3 ps.

Fix
---

Every trim pin now drives only the gates of a first inverter inside ``gc_dly``. A second inverter
holds the bit's own load node (``l0`` to ``l8``), and the loads have their source, drain and well
on that node. The logic output that holds the code therefore carries no charge from the line, and
the delay is the same whatever drives the pins.

The second inverter still takes the channel charge on every edge, so it is sized with the load.
From ``trim2`` up every bit is a whole number of identical units, each a 4-fin load, a 1-fin
inverter pair and one wire load on the load node, so every one of those weights loses the same
fraction of its charge to its driver at every corner. ``trim0`` and ``trim1`` are single cells
with a 1-fin driver, which is stronger than the unit ratio, and their weights are slightly larger
than a quarter and a half of a unit. The first inverters are sized only to settle the load node
after a code change (8 fins for ``trim8``).

A capacitor switched to vss through an nmos was considered and set aside. An LSB of about
0.1 ps is one fin of gate, and a capacitor that small cannot be ten times the 0.15 fF wire load
that its plate carries, so the low bits would not scale with the high ones. Any switch whose
channel follows ``y`` also passes charge into whatever drives its gate, so such a switch would
need the same local driver in any case.

Results
-------

The dly bench (schematic) drives every bit through ``BUFx2_ASAP7_75t_R`` and sweeps all 512
codes. The figures below were run with the bench's own script and the corner settings that
signoff gives it, because the machine was shared and the runs took longer than the
``signoff sim`` time-out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay at code 0 (ps)
     - Range (ps)
     - Largest step (ps)
     - Monotonic
   * - tt
     - 53.65
     - 53.74
     - 0.128
     - yes
   * - ss
     - 76.02
     - 64.02
     - 0.136
     - yes
   * - ff
     - 40.11
     - 50.17
     - 0.118
     - yes

The delay at code 0 and the range are within 0.4 ps and 1 ps of the old line behind ideal
sources, so the settled trim should stay where it was (199 at tt, 234 at ss and 109 at ff in
the first loop). At tt, ten codes from 0 to 511 run with ideal sources in place of the drivers
give the same delays within 0.01 ps.

A code change kicks ``y`` through the loads, and the 4-fin nmos of the loaded stage pulls it
back to rest with a time constant of about 54 ps at ss and code 511. A large code change
therefore needs about 450 ps before the next edge to settle within 0.05 ps. The logic changes
codes in the middle of the reference cycle, 2 ns ahead of the edge.
