# Behavioural stand-in and ideal delay lines

The lane bench was first closed on a behavioural stand-in of the transmitter (`benches/behavioural`), in which lossless T lines delay the selection clocks, the second half of each word and the FFE taps. Its first runs stopped with "timestep too small" at 13.5 to 18 ns, on the branch of a B source that drove a T line directly. The B sources used step functions of the clocks, and each line was driven from a zero-impedance source.

The selection clocks are now smooth (tanh of the clock over about 50 mV), every line is driven by a source at twice the level behind 50 ohm into its 50 ohm termination, and the lines carry `rel=10`. With those changes the stand-in ran 195 bits at typical with 0 errors, a 151 mVppd eye and 0.875 UI, close to the 153 to 165 mVppd that the design review worked out for ideal one-UI taps.
