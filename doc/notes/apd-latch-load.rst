Latch load on the StrongARM outputs
===================================

The first StrongARM version of gc_apd drove its set-reset latch, two NAND2 gates, straight from
outr and outf. In a stand-in deck at tt (gc_apd without mismatch, both inputs driven by inverter
chains from ideal sources with 7 ps falls at the pins) every decision with the time difference
between -0.3 and +0.3 ps repeated the decision before it. A difference of 0.6 ps either way
was decided correctly after either state, so the decision depended on the last one over a band
between 0.6 and 1.2 ps wide.

The cause is the gate load that the latch puts on outr and outf. Each NAND has its stacked nmos
on the StrongARM node, and whether the transistor below it conducts depends on the state the
latch holds. The side whose lower transistor is on sees its full channel charge, the other side
sees less, so the regenerating nodes carry unequal loads that follow the previous decision.

Each of outr and outf now drives one inverter of its own (setr, setf), whose input load is the
same on both sides in every decision because both nodes are precharged to vdd. The latch is made
of two NOR gates behind them. With this change the same deck decides -0.3 and +0.3 ps correctly
after either state, and the apd bench finds no dead band and no decision out of order at
0.05 ps resolution at tt, ss and ff (doc/notes/apd-strongarm.rst).
