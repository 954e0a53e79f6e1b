# Random jitter of the clock path for the model

The model takes its RJ from a `.noise` run of the clock path, read at the input level where the clock crosses zero and divided by the clock's slope at that crossing in a transient. Finding that input level by a DC sweep failed twice before it worked.

The first deck swept the bench clock into the whole path as the lane has it: duty corrector, CML clock buffer, CML mux and the delay line as the mux's load. The sweep stopped with `out of range for cosh` from the kit varactor in the line, the same overflow that the lane's operating point meets. The second deck left the line out. The sweep then ran, but the corrector's output stayed at 1.8 V over the whole sweep, because the corrector passes edges through its ramp and has no DC crossing, and the mux output stayed at -0.2 mV, because its latches sat at their metastable point.

The noise deck now drives the CML clock buffer directly from the bench source, loads it with the CML mux, and reads the buffer's own differential output. The buffer's gain at the crossing is so high that the crossing from a 1 mV sweep still left its output off balance, and the noise then read low: 4.0 mV rms at ss_100C_1v71 against 8.8 mV once the crossing was found again on a 1 uV sweep, which holds the output within 12 uV of balance. The bench now takes that second sweep and fails when the output sits more than 1 mV off balance.

| Corner | Crossing (V) | Noise, 10 MHz to 30 GHz (mV rms) | Slope (mV/ps) | RJ (ps rms) |
|---|---|---|---|---|
| tt_025C_1v80 | 0.8885 | 25.6 | 22.9 | 1.12 |
| ss_100C_1v71 | 0.8826 | 8.8 | 19.1 | 0.46 |
| ff_n40C_1v89 | 0.9012 | 28.0 | 24.3 | 1.15 |

These are at delay code 36 and duty code 16. The figure leaves out the corrector's and the mux selector's own noise. Note also that the noise is read at the DC balance, where the buffer's gain is far above its gain during a 1 GHz edge, so the RJ is an estimate of the method and not a measured jitter.
