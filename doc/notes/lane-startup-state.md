# Start-up state of the lane bench

The lane's eye moved by 3.6 mV when only the operating-point method changed. The serializer latches (mux8to4, mux4to2 and the CML mux) hold a state in the operating point, and which state they settle in was left to the solver. The pad then sits at that state's level before the first bit, and the channel's tail is long: for a 500 ps pulse through the channel alone (an FFT of its S21 between 50 ohm ends), the sum of the post-cursors more than 24 UI after the main cursor is 15 % of the pulse peak, and 5.6 % beyond 120 UI. So a preamble that the bench could afford does not bury the start, and 24 skipped bits leave a baseline that still moves over the 127 counted bits.

The lane deck now puts initial conditions on every serializer latch, all holding a zero: the `store` node of each CMOS latch high and its output low, and each CML latch output at vdd - 0.4 V against vdd. The bench finds the latches by walking `dewtap_tx` for subcircuits whose names end in `_latch`, and it stops with an error if a latch has neither a `store` node nor an `outp`/`outn` pair. With the conditions in place the operating point at tt_025C_1v80 holds the last CML latch at 1.40 V and 1.80 V and the pad at -139 mV (P2 sending zeros), whatever the solver would have chosen.

The start is still a long run of zeros, so the lane's counted bits sit on a baseline that the periodic PRBS7 eye does not have. The lane bench therefore compares the transistor eye with the model's eye of the very bits the lane sent from its start: it decides every bit at the near end from t = 0 (the zeros from the latches, then the RTL's bytes), checks that the counted ones match the bits sent, and gives the model that run after zeros for all time. The figures below are at delay code 36 and duty code 16, on the lane runs of this revision and the same block benches.

| Corner | Lane (mV) | Model, lane's start (mV) | Model, periodic (mV) | Error with the start (%) |
|---|---|---|---|---|
| tt_025C_1v80 | 146.5 | 145.9 | 150.6 | 0.4 |
| ss_100C_1v71 | 151.4 | 159.1 | 162.9 | 5.1 |

We have not rerun the lane under a second operating-point method with the conditions in place.
