Code driver
===========

Every bench drives each code bit through a logic output stage of the kit, on a supply of its
own (vdd_code). The driver is the kit's INVx2_ASAP7_75t_R, whose two 6-fin devices are exactly
the output stage of BUFx2_ASAP7_75t_R, behind an ideal inversion of the logic level
(``gc_code_driver`` in benches/spice.py). A driver's input level therefore still equals the
code bit, and no bench changed its sources.

BUFx2 was used before. Its 2-fin input inverter only shapes the edge on the output stage's
gates, and its two devices cost time at every time point: the drivers were 128 of the top
level's 538 devices.

Cost
----

The loop bench's locked deck at tt (the CI run of commit fa4fc1e, schematic) was run for 8 ns
twice with each driver, all four side by side on a loaded machine (build/runs/s17/probe, A8 and
K8):

========== ====================== ==================
Driver     CPU seconds, 8 ns      Devices, top level
========== ====================== ==================
BUFx2      106.4, 106.1           538
INVx2      94.9, 94.2             474
========== ====================== ==================

The INVx2 driver takes 11 % less CPU time. A single pair of dco bench runs at tt had shown no
saving (loop-bench-time.rst), but single runs on a busy machine scatter by up to 40 %, so only
runs made side by side are compared here.

Figures
-------

The ring's phase at its first reference edge moved by about 0.5 ps between the two drivers in
the 24 ns runs (A and K), because the code lines settle differently through reset, and e_k
after the first injection came to within 0.07 ps of BUFx2's by the third injected edge.
Every bench finds its presets, balances and trim codes with the driver in place, so no figure
relies on the old driver's delay.
