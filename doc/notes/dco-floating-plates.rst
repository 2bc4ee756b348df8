Floating plates under the switched capacitors
=============================================

Every band and fine capacitor hangs from mx or r2 to its own plate, with an nmos switch from
the plate to vss. With the switch off, nothing defined the plate's DC level. Runs started the
plates at 0 V, and the off switches then charged them slowly as the plate swung below vss once
a cycle, so the period crept for hundreds of nanoseconds. In the first loop run at ss, 100 C
this moved e_k from +8.3 to -1.2 ps through the transistor run, and every bit that turned off
started the creep again.

Each plate now has an ideal pull-down resistor to vss with a time constant near 0.5 ns against
the plate's own capacitance (capacitor, switch junction and wire load). At 4 GHz the resistor is
over ten times the plate's reactance, so the plate still floats at the ring frequency and the
off-state load is nearly unchanged. vss was chosen as the level because it is where the plate
sits with its switch on, so a plate switched on carries no standing charge onto the ring node.
A pull-up to vdd would move C times vdd from the ring node at every turn-on.

The figure settle_ppm is the change of the mean period (8 periods) from 5 ns to 50 ns after an
event, taken after a start and after the largest fine bit turns off, whichever is worse. The
row holds it at 25 ppm.

============================================ ============
Run (schematic, 4 GHz code, band 4)          settle_ppm
============================================ ============
tt, 25 C, after the start                    2.7
tt, 25 C, after fine bit 11 turns off        3.5
============================================ ============

The ring itself still starts with a period about 2 % long, which relaxes with the plates' time
constant within the first 2 ns, while the ring nodes move from the operating point to their
running average.

Initial conditions
------------------

Every plate settles to an average of 0 V, with its switch on or off. An off plate follows its
ring node through the capacitor, so at any instant it sits near C/T times the ring node's
distance from its running average (up to about 0.2 V for the unit cells of the fine DAC,
where C/T is 0.9). A transistor run of the loop that starts every plate at 0 V starts close to
the settled state, and what is left settles within 5 ns.
