Aperture detector offset misses 2 ps
====================================

The first cut of gc_apd buffered each input with a plain nfin=2 inverter and missed the offset
row. The input inverters set almost all of the offset, because a ring edge of about 45 ps moves
only about 10 mV a picosecond at mid-swing, so 10 mV of threshold shift in one device costs close
to 1 ps. Runs at tt with 10 mV on one device at a time gave about 0.8 ps for the input nmos and 0.3 ps
for the input pmos, and the first six seeds already spread from -2.0 to +2.4 ps (edges of 47 ps,
reltol=1e-5).

The input stages were changed to stacks of two nmos and two pmos (3 fins for the pmos, to even
out their weights). The device next to the output still carries the most weight, so the stack
gains less than the square root of two. With the stack, the 20 seeds spread with a standard
deviation of 1.16 ps at tt, 1.35 ps at ss and 1.00 ps at ff, and the worst seeds give 2.19, 2.67 and
1.85 ps. The locked 2 ps row is still missed at tt and ss.

More devices a side would help only slowly (the offset falls with the square root of the count)
and would add input load on fb and ref_inj. The remedy kept in the plan is input swapping on
alternate reference cycles, undone in the logic, which cancels the offset in the realignment
integrator. It needs a swap control on gc_apd, which adds a port to the fixed list, and it is not built yet.

Input swapping was not built. The StrongARM latch that replaced the arbiter sees the mux's own
7 to 10 ps edges instead of 45 ps ones, which alone brings the worst of the 20 seeds under
1.2 ps at every corner (doc/notes/apd-strongarm.rst).
