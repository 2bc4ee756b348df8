Co-simulation port wider than 32 bits
=====================================

The wrapper's 33 output bits (fine, trim, band, n, inj_en and settled) were first planned as one
port. A probe module with one 33-bit output port, run under d_cosim with the ivlng library, made
no progress after the operating point and was ended by a 60 s timeout, while the same probe with
a 32-bit port finished in seconds. The ivlng library keeps each port value in one 32-bit word,
so a wider port cannot be carried.

The outputs are split over two ports, codes (26 bits) and status (7 bits). The instance still
lists the 33 output nodes in one bracket, in the order of the two ports. Keep every wrapper port
at 32 bits or fewer.
