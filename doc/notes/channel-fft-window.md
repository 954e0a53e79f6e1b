# Channel bench FFT window

The channel bench compares the transient pulse of the netlist with the pulse from the FFT of S21. The skin term gives the pulse a slow tail, and with a 65.5 ns window (2^16 points of 1 ps) the tail wrapped around to 7e-4 of the peak ahead of the arrival. That wrap was most of the first result of 0.075 %. The window is now 262 ns (2^18 points), where the wrapped tail stays below 1e-4 of the peak and the same netlist gave 0.021 %.
