Divider (gc_div)
================

gc_div counts ck rising edges modulo N, opens the injection window around the
Nth fb rising edge, arms the aperture detector, launches fb_div for the
bang-bang detector and gives the logic a copy of fb_div (fb_count) to count. It
contains 146 transistors (446 fins), which is over the 90 that the closed-loop
run budgets for it.

Ports
-----

======== ====== =================================================================
Port     Dir    Function
======== ====== =================================================================
ck       in     ring clock from gc_dco, counted on its rising edge
fb       in     last ring stage, one inverter (nfin=2) as its only load
n0..n4   in     divide ratio N, binary, 14 to 19
inj_en   in     injection enable from the logic
selb     out    low while the injection window is open
apw      out    high for the ring period that holds the Nth fb rise
fb_div   out    to the bang-bang detector, rises just after the Nth fb rise,
                floor(N/2) periods wide
ck_early in     early clock tap from gc_dco (mxd), which closes the window
fb_count out    copy of fb_div for the logic, taken from hold_n
======== ====== =================================================================

Operation
---------

The count is a five-bit ripple counter of TSPC toggle flops. Bit 0 toggles on
every ck rise and each higher bit on the rise of the output below it. The
apw flop samples the terminal count on ck. While apw is high, every bit is
forced to a count of 2. Each forced node is pulled to the level that its own
stage would drive, so a clock edge during the force is absorbed, and no
clock edge reaches a counter bit when the force is released.

The terminal count fires when every bit that is set in N is also set in the
count. Counting up from 2, the first such count is N itself. The compare is
merged into the first stage of the apw flop and uses n2 as the inverse of n4,
which is true for every legal N (n3 is not used). You must not program N
outside 14 to 19, because the divider then counts to a different ratio.
After power-up or a change of N the divider reaches its ratio within 32
cycles of ck.

The apw flop's first stage pulls win_latch up only while ck is low, so the
count and the compare must settle within one period of ck. The longest change
is the carry from 15 to 16, which passes all five bits and sets the terminal
count of N = 16. At the fastest code with ss transistors and passives at 0.8
the period is 141 ps, and the stages on that carry (the pre and output stages
of bits 1 to 3, the output pull-down of bit 4) and the compare stack are sized
for it (doc/notes/div-carry.rst). Bit 0 and the stack's ck device keep their
sizes, so the load on ck is unchanged.

fb enters through one inverter (pmos_lvt and nmos_lvt, nfin=2), which is the
load that the replica in gc_refbuf copies on ref_inj. That inverter drives a
second one (nfin=6) and nothing else. The window gate and the fb_div flop,
whose input load depends on their state, hang on the second stage (fb_p) and
a third (fb_nn), so fb sees the same load in every ring cycle.

The window is open while apw is high and the injection flop is set. It
opens when fb_p falls, two gates after the fb fall before the Nth fb rise.
It closes on the ck rise that the injected edge makes, so the close follows
the edge through the mux at every corner. selb is driven by a skewed
inverter whose pull-up is three times its pull-down, because the close has
the least margin. inj_en is taken into its flop when apw falls, which is the
start of a count, so a change of inj_en never cuts a window.

fb_div comes from a flop clocked by the fb rise (through fb_nn) with apw as
data. The flop holds fb_div_n, which is low for one ring period at the Nth
edge, because this flop type glitches only on an output that stays low. A
NAND of fb_div_n and hold_n drives the port, so the set passes one pull-up
as the former output inverter did. Its pull-up has 3 fins and its nmos stack
1 fin each, which keeps the rise as early as that of the former inverter.

hold_n keeps fb_div high until the count reaches floor(N/2) + 1 and ck is
low, half a ring period later. The count restarts at 2 on the Nth edge, so
fb_div falls about a quarter period before floor(N/2) periods have passed.
That count is 8, 9 or 10, so bit 3 is always part of it, bit 0 is added for
N = 16 and 17 (n4 and not n1) and bit 1 for N = 18 and 19 (n4 and n1), and
an inverter on n1 gives not n1. ck high holds the clear off while the ripple
counter settles, and the ripple counter only clears bits on the way to a new
count, so no passing count matches early. At N = 14 and 15 the terminal count
matches as well. The clear then ends when apw forces the count to 2, about
100 ps before the set. The bang-bang detector decides on the rise in lock, so
TRACK is not changed, and in ACQ the wide pulse gives it a range of about half
a reference period (doc/notes/model-acq-detector.rst).

The logic counts fb_div in BAND and ACQ from fb_count, an inverter (pmos_lvt
and nmos_lvt, nfin=1) on hold_n. hold_n falls just after fb_div rises and
rises as fb_div is cleared, so fb_count is a late copy of fb_div, whose edges
took 15 ps (20 to 80 %) into the logic's input in a side run of the window
deck at tt (schematic, doc/notes/mdll-fb-div-port.rst). gc_mdll brings it
out as its pin fb_div. The copy must not
be taken from fb_div itself, because the logic's wire and input would then
load the rise that the bang-bang detector samples. A buffer there moved that
rise by about three trim codes of the balance, while the inverter on hold_n
leaves it in place (doc/notes/mdll-fb-div-port.rst).

Verification
------------

benches/div.py runs at each corner in four kinds of run, each a transient
from zero of gc_dco, gc_div and gc_refbuf with the loads that the loop puts on
them. cmp_ref and cmp_fb are loaded by a gc_apd input inverter each, and every
logic input (band, fine, n, inj_en) comes through the kit's BUFx2 cell.
fb_count drives the logic's input, taken as the kit's BUFx2 on the logic's
supply with its output open, and a wire of four local lengths.

The count run holds the DCO at band 0, fine 0, its fastest code, and steps N
through 15, 16, 17, 18, 19 and 14, one fb_div pulse each. ngspice stops when a
pulse reaches count 4 (cnt2 low while fb_div is high), N is changed there
with ``alter`` on the sources behind the n drivers, and the run goes on. The
count is below 8 at the change, so the interval that the pulse started is
divided by the new N, and a stop at count 8 disarms the next one. For each N
the bench counts ck rises between the fb_div rise before the change and the
next one, measures the width of the pulse in ck periods and the delay of the
fb_div rise after the fb rise before it. A wrong count, a width that does not
round to floor(N/2) periods or a missing interval is an error. The same run
gives the longest carry into bit 4, traced back bit by bit to the ck rise that
started it, and the least time by which win_latch rises ahead of the ck rise
that raises apw. The lead is read only when the counts are right, because a
late compare raises apw one period later, again just after a win_latch rise.

The band runs find the slowest band that still reaches 4.75 GHz at fine 0,
where the window has the least margin. The first band is guessed from the
fastest period with a period that grows by 3.4 % a band, and the search then
steps one band at a time, at most six runs. Each band run has injection off
and one reference pulse at 0.35 ns, and ends once the first window after
0.5 ns has closed and the ring has run eight periods after 0.8 ns. It gives
the settled ring period, the Nth fb rise of that window and the delay through
gc_refbuf.

The window run repeats the band run of the chosen band, raises inj_en at that
Nth rise and places reference edges on the next two Nth rises, 16 measured
ring periods apart, so the two windows that inject have e_k near zero. It
ends at the fb fall after the second window closes. The runs with injection
off and on start alike, because the divider's first count after power-up
depends on every input, and a run that differed from the start once counted
to another phase and met the reference before its window opened.

Every run uses a 2 ps maximum step and is run again at 1 ps if ngspice stops
on its time step. The bench needs gc_refbuf in its cell list.

====================== ==========================================================
Figure                 Meaning
====================== ==========================================================
count_errors           wrong or missing divide counts (limit 0)
fb_div_width_errors    ratios whose fb_div width does not round to floor(N/2)
                       ring periods (must be 0)
fb_div_width_min_ui    least fb_div width in the count run, in ring periods
fb_div_delay_ps        largest delay of the fb_div rise after the fb rise in
                       the count run
fb_count_errors        cycles of fb_div in the count run (N = 14 to 19) in
                       which fb_count does not rise exactly once (must be 0)
fb_count_delay_ps      latest fb_count rise after its fb_div rise in the
                       count run
carry_ui               longest carry from a ck rise into bit 4 in the count
                       run, in periods of the fastest code
compare_lead_ui        least lead of the win_latch rise over the ck rise that
                       raises apw in the count run, in periods of the fastest
                       code
sel_margin_ui          least distance of a selb or sel edge from an fb edge, in
                       ring periods (target at least 0.125)
selb_margin_ui         the same for selb alone
sel_close_after_mx_ui  selb rise after the mx rise, in ring periods (must be
                       positive)
window_ring_period_ps  ring period in the window run
window_ek_ps           largest e_k of the windows, which shows that the
                       reference landed on the Nth edge
fb_rise_spread_ps      spread of fb's 20 to 80 % rise time over the cycles of
                       the window run, Nth edges included
fb_div_width_ps        fb_div pulse width in the window run
apw_lead_ps            apw rise ahead of the Nth fb rise
====================== ==========================================================

sel is taken inside gc_dco (xdco.sel). It lags selb by one inverter, so at
the close it is the edge nearer the fb fall and it sets sel_margin_ui.

Results
-------

The figures below come from the schematic, from the div bench at tt, ss and ff (``signoff sim
signoff/gullclock.toml div --corner C --out build/runs/divcarry/after_C``) at commit 3c9d017,
with gc_dco and gc_refbuf. The window runs were made at band 8 (tt), band 1 (ss) and band 21
(ff), each at fine 0. The count runs were made at band 0, fine 0, where the fastest periods are
162.5, 193.6 and 136.9 ps.

====================== ======== ======== ========
Figure                 tt       ss       ff
====================== ======== ======== ========
count_errors           0        0        0
fb_div_width_errors    0        0        0
fb_div_width_min_ui    6.784    6.787    6.781
fb_div_delay_ps        41.15    59.42    30.68
carry_ui               0.312    0.362    0.288
compare_lead_ui        0.426    0.407    0.436
sel_margin_ui          0.2144   0.1406   0.1931
selb_margin_ui         0.2526   0.1842   0.1931
sel_close_after_mx_ui  0.005    0.127    0.947
window_ring_period_ps  210.0    204.4    210.5
window_ek_ps           7.05     24.43    7.72
fb_rise_spread_ps      0.39     0.50     0.29
fb_div_width_ps        1649.9   1622.5   1653.7
apw_lead_ps            123.2    111.9    128.8
====================== ======== ======== ========

In the count run fb_div is 6.78 to 6.79 periods wide at N = 14 and 15, 7.82 to 7.85 at 16 and
17 and 8.82 to 8.83 at 18 and 19, about a sixth of a period short of floor(N/2), as the clear
in the low half of ck intends. A first version cleared at count floor(N/2) + 2 as soon as the
count arrived. Its pulses were 0.37 to 0.53 periods longer than floor(N/2), because the clear
follows the ck rise through the ripple counter, and at ss N = 16 and 17 gave 8.53 periods,
which round to 9.

The carry stages and the compare stack were widened for the fastest code with ss transistors
and passives at 0.8, where the former gc_div counted 17 for N = 16 (doc/notes/div-carry.rst).
The div bench with the former gc_div (build/runs/divcarry/before_C, commit 1a3a610) gave the
same delay from fb to fb_div and the same sel margin to within 0.001 T:

============== ================== ================== ================== ==================
Corner         Delay, former (ps) Delay, now (ps)    sel margin, former sel margin, now
============== ================== ================== ================== ==================
tt             41.15              41.15              0.2140             0.2144
ss             59.43              59.42              0.1407             0.1406
ff             30.68              30.68              0.1931             0.1931
ss, RC at 0.8  50.25              50.25              0.1578             0.1586
============== ================== ================== ================== ==================

The former gc_div counted right at tt, ss and ff. In a run of the count deck at tt with N = 16
held (build/runs/divcarry/probe, base_tt and candE_tt, the latter with
the present sizes), its carry into bit 4 took 95.6 ps of the 162.5 ps period and win_latch rose
39.1 ps ahead of the ck rise, against 50.5 and 69.2 ps now. The divider's supply current in
those runs went from 43.5 to 44.6 µA at that code.

The e_k of the window runs is 24.4 ps in the first window and 16.7 ps in the second at ss,
where the reference lands late on the ring's own edge, and the former gc_div gave the same. An
earlier run gave 20.7 ps in both windows, which fits a reference period of 16 measured periods
that is long by about 1.3 ps a period, probably because the band run measures the ring soon
after the start, while it still settles. sel_margin_ui at ss is therefore taken with a late
reference. The window's timing is described in doc/notes/div-window-close.rst and the bench's
run time in doc/notes/div-bench-time.rst.
