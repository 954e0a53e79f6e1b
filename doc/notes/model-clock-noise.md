# Random jitter of the clock path for the model

The model takes its RJ from a `.noise` run of the clock path, read at the input level where the clock crosses zero and divided by the clock's slope at that crossing in a transient. Finding that input level by a DC sweep failed twice before it worked.

The first deck swept the bench clock into the whole path as the lane has it: duty corrector, CML clock buffer, CML mux and the delay line as the mux's load. The sweep stopped with `out of range for cosh` from the kit varactor in the line, the same overflow that the lane's operating point meets. The second deck left the line out. The sweep then ran, but the corrector's output stayed at 1.8 V over the whole sweep, because the corrector passes edges through its ramp and has no DC crossing, and the mux output stayed at -0.2 mV, because its latches sat at their metastable point.

The noise deck now drives the CML clock buffer directly from the bench source, loads it with the CML mux, and reads the buffer's own differential output. At tt_025C_1v80 with delay code 36 and duty code 16 the crossing is at 0.888 V, the output noise from 10 MHz to 30 GHz is 24.0 mV rms and the slope in the transient is 22.8 mV/ps, so RJ is 1.05 ps rms. That figure leaves out the corrector's and the mux selector's own noise.
