# Lane bench search window

The lane bench finds the far-end time of the first counted bit by scanning a window of candidate times and keeping the widest run with the fewest errors. The first window was 2 to 10 ns after the bit left the serializer, set before the channel existed. The channel's own delay is 8.7 ns, so the best candidate in that window gave 56 errors in 127 bits on the behavioural stand-in.

The window then became 5 to 21 ns. The transistor lane lands at 14.6 to 15.0 ns over the three corners, well inside it, and the window stays shorter than one PRBS7 period (63.5 ns), so it cannot lock one period late.

The window is now 12 to 18 ns, because the transient has to run on to the end of the window plus the 127 counted bits, and every nanosecond of it costs about 8 CPU s at tt.
