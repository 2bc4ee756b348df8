Unknown-output check in Icarus
==============================

The reset check in tests/rtl/tb_loopf_trim.sv first used !$isunknown on a concatenation of the
module outputs. It failed with every output at a known value. Under Icarus 13.0, $isunknown of a
concatenation returns 1 even when every bit is 0 or 1, while a plain vector gives the right
answer.

The testbench now reduces the concatenation with XOR and compares the result with 1'bx using !==,
which is 1 only when every bit is 0 or 1. Use the same form in other Icarus testbenches.
