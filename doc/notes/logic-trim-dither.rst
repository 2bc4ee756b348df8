Trim settling on decisions that dither
======================================

The first settled rule of gc_trim required the accumulator to stay within ±L/2 of zero for 4L
cycles in the narrow gear (±8 for 64 cycles). Without noise it failed in two ways, and the
loop bench's settling run needed an assumed ring jitter of 0.3 ps rms before trim could settle
(loop-settle-jitter.rst).

Cause
-----

When the balance lies between two trim codes, the aperture detector's decisions at either code
lean one way. The accumulator then runs to ±16, trim steps to the other code, and the lean there
carries it back. Trim dithers between two codes, and every step passes ±8 and restarts the
count, so the rule never held.

When the fine loop's limit cycle gives decisions in equal runs, the accumulator can stop at an
offset such as +11 and move only a few counts either way. Trim is at rest, but the accumulator
sits outside ±8, so the count never starts.

Fix
---

The count now judges the votes against a reference rather than zero, and only in the direction
that would carry trim further:

* the reference is 0 after a reversal, and the accumulator's value after a restart;
* the count restarts when the accumulator moves more than L/2 past the reference in the
  direction of trim's last step, or when trim steps twice the same way;
* votes back toward the other code, and a step back to it, leave the count running.

settled is asserted when the count reaches 4L (64 cycles) in the narrow gear, which is reached
after two reversals or after 16 balanced cycles without a step in the wide gear
(logic-trim-rest.rst). A trim that walks with a
lean of more than about 1 in 8 steps or passes L/2 within 64 cycles and does not settle, as with
the first rule.

Coverage
--------

tests/rtl/tb_loopf_trim.sv drives fixed decision patterns. It checks that exactly alternating
decisions settle in the 64th cycle and not before, that a run of 15 votes back toward a reversal
and the step back keep settled, that 8 votes onward keep it and the 9th restarts the count, that
an accumulator parked at +9 settles after 64 cycles, and that a second step the same way
restarts the count.

The loop bench's settling run has not been rerun here with the assumed jitter removed. Until it
is, the jitter in the behavioural ring stays as it is.
