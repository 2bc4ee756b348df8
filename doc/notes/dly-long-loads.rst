Delay line loads at l=40n stall the transient
=============================================

A version of ``gc_dly`` with its pmos loads at l=40n had twice the switched capacitance per fin
and a lower delay at code 0. At tt the dly bench stalled at one code with the wells on vdd, and
with the wells on the trim bits it aborted with "Timestep too small" (trouble with the branch of
the trim8 source, which feeds the 256-fin load). Both happened in a quiet part of the transient,
and the failing code changed from run to run.

The loads were returned to l=20n and the driver of ``y`` was weakened from 8 to 4 fins to keep
the range. Every code has since run at tt, ss, ff and the temperature crossings. Note that the
kit's models are centred on l=21n.
