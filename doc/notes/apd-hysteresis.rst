Aperture detector decision depends on the previous decision
===========================================================

Near its flip point gc_apd does not decide the same way after a 0 as after a 1. A deck at tt that
put each time difference once after a forced 0 and once after a forced 1 flipped at about -0.25 ps
after a 0 and at about +0.1 ps after a 1, a band of about 0.35 ps. The offset search steps the time
difference upward, so it mostly sees the branch after a 0, and its nominal offset (about -0.2 ps at
tt and -0.3 ps at ss) is the lower edge of the band and not its centre.

The cause is the capture stacks. Their inner nodes keep a voltage that depends on the latch state
left by the last decision, and the gate load that the arbiter's grant nodes see changes with it.
Putting the grant device at the bottom of each stack and halving its width reduced the band but
did not remove it. An output twin that loads hold like the buffer loads hold_n was tried and made
no difference, so it was taken out again.

To remove it, the inner stack nodes must start every race from the same voltage, for example by
discharging them while apw is low. That has not been built. In the loop the decisions dither, so
the band adds to the period error as a dead zone of about 0.35 ps instead of as an offset.

The arbiter has been replaced by a StrongARM latch whose halves are both precharged while apw is
low, and its bench finds no dead band at 0.05 ps resolution (doc/notes/apd-strongarm.rst).
