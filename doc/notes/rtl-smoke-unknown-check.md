# RTL smoke test: the check for unknown outputs in reset

With `dcc_bank` four bits wide the smoke test in `rtl/smoke` failed its first check ("an output is
unknown in reset") in Icarus, although every output read 0 or 1 when printed one by one at the
same time, and `$isunknown` of each output alone returned 0. The check took `$isunknown` of one
concatenation of all outputs, which grew from 64 to 65 bits. Split into a group of 34 bits and one
of 31, the 34-bit group still read as unknown and the 31-bit group did not, so the installed
Icarus misreads `$isunknown` on some concatenations wider than 32 bits.

## Fix

The check now takes the XOR of the concatenation and compares it with `1'bx`, which is x
whenever any bit is x or z, whatever the width. The smoke test passes with it (`make rtl`'s
commands, run by hand into `/tmp`). The logic bench reads each output on its own through cocotb
and was not affected.
