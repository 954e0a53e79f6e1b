# Channel bench FFT window

The channel bench compares the transient pulse of the netlist with the pulse from the FFT of S21. The check runs from 0 to 524 ns, which is the window of channel tail that the model carries and is longer than the lane's transient (about 100 ns). The skin term gives the pulse a slow tail, still 1.1e-5 of the peak at 524 ns, so the reference needs care with the wrap of its own window.

With a 65.5 ns window (2^16 points of 1 ps) and a check over 30 ns, the tail wrapped around to 7e-4 of the peak ahead of the arrival. That wrap was most of the first result of 0.075 %, and a 262 ns window (2^18 points) brought it to 0.021 %.

When the check was extended to 524 ns, even a 2.1 us window (2^21 points) left 3.3e-6 of the peak wrapped onto every point. The peak error hardly sees that, but summed one UI apart over the 1048 UI of the span it came to 0.35 % of the peak, about as much as the netlist's own error in the tail. The reference now takes the wrapped part out. A fine FFT of 2^20 points at 1 ps gives the pulse, and a coarse FFT of 2^21 points at 64 ps (134 us, exactly 128 fine windows) gives the tail at t + mT for m = 1 to 127, which is subtracted from it. Ahead of the arrival the reference then stays below 7e-8 of the peak.

The transient runs with a 5 ps maximum step. A run with a 1 ps step gave the same errors within 2e-6 of the peak and took 51 s of CPU in ngspice instead of 7 s.

| Figure (channel bench, tt_025C_1v80, fitted netlist in ngspice against the S21 of the RLGC model) | Value |
|---|---|
| pulse_error_pct, largest error from 0 to 524 ns | 0.0276 % |
| pulse_error_sum_pct, errors one UI apart, worst phase | 0.729 % |
| CPU of the bench | 12.1 s |

Of the error sum, 0.57 % comes from 9 to 100 ns and 0.17 % from the tail beyond 100 ns, where the fitted netlist departs from S21 by up to 1.1e-5 of the peak (about a tenth of the tail itself). The netlist was not changed for the longer check.
