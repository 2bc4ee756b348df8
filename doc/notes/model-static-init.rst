Static initial values in the testbench
======================================

A declaration with an initial value inside an ``always`` block, such as
``real period = model.ring_period;``, declares a static variable. Its value is set once at time
zero and never again, so every later cycle read a period of 0. The per-cycle checks of the model
testbench then passed on any edge, and the ACQ hand-over check reported the ring 4000 ps off
on every hand-over.

Declare the variable first and assign it in a statement of its own. Verilator warns about the
implicit static lifetime (IMPLICITSTATIC), and ``model/simulate.py`` turns that warning into a
build error so it cannot pass unseen again.
