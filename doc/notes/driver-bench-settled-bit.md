# Settled bit in the driver bench

The first driver deck took the settled level from the last bit of a run. With a pre-cursor tap that bit already carries the next bit through the pre segment, so P2 (3/21/8) read 5.1 dB against 8.3 dB in theory. The settled level is now the sixth bit of a ten-bit run, and each measured first bit opens a run. P2 then gave 8.33 dB at tt in the design bench.

In the same deck, results kept as vectors before a `tran` were lost, because each analysis opens a new plot and the new plot does not see them. Figures now pass between analyses as shell variables (`set name = "$&vector"`).
