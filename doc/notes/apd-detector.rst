Aperture and bang-bang detectors
================================

gc_apd
------

gc_apd is a StrongARM-type latch on the mux's own gate outputs, cmp_ref and cmp_fb. It is armed
by apw before the window opens, reset with both halves precharged while apw is low, and decides
which input fell first. early is 1 when the reference leads. Its design, bench and figures are
in doc/notes/apd-strongarm.rst. The first design, an edge arbiter with capture stacks on
ref_inj and fb, is described in the older notes on the detector (drive, hysteresis, offset and
time step), which are kept as the record of its failures.

gc_bbpd
-------

gc_bbpd is a true single-phase clock (TSPC) flop, clocked by ref_dly with fb_div as data,
followed by an inverter that drives early. early is 1 when fb_div is already high at the
rising edge of ref_dly (the ring leads). The second stage is precharged every cycle and no node
keeps the previous decision, so the flip point does not depend on it. The output node q is
dynamic while ref_dly is low, which it holds well past the 2 ns after which the logic samples
early. The cell has 11 devices.

=========  =========  ===========================================================
Port       Direction  Function
=========  =========  ===========================================================
ref_dly    in         clock, from gc_dly
fb_div     in         data, from gc_div
early      out        fb_div sampled at the rising edge of ref_dly
vdd, vss   supply
=========  =========  ===========================================================

The flip point of the flop lies between 0 and 10 ps of data ahead of the clock. The realignment
loop trims it out, so only its stability matters.

Verification
------------

The table below was measured on an earlier static master-slave version of gc_bbpd, which the
closed loop showed to have 3.4 ps of hysteresis (doc/notes/loop-bbpd-hysteresis.rst). The TSPC
version has not been run through this deck. gc_bbpd was checked with its own deck outside signoff, with ref_dly and fb_div driven through
two inverters from 25 ps edges behind 200 ohm and early loaded by an nfin=2 inverter. Data led or
trailed the clock by 40 ps, by 30 to 5 ps in 5 ps steps, by 0 and by 5 to 20 ps.

=======  =================================  ==========================================
Corner   Flip point (data ahead of clock)   early at 1.9 ns and 3.9 ns after the clock
=======  =================================  ==========================================
tt       0 to 5 ps                          full swing and held, both senses
ss       0 to 5 ps                          full swing and held, both senses
ff       0 to 5 ps                          full swing and held, both senses
=======  =================================  ==========================================

With reltol tightened to 1e-5 the ss flip point moved to 5 to 10 ps, so at ss the 10 ps margin on
the side of data ahead of the clock is only just met.
