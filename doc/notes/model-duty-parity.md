# Which bits the model makes long

The model puts the duty corrector's residual into its noiseless eye as alternating bit widths. The clock bench measures it at the CML mux output with a one on lane 0 and a zero on lane 1, so the figure is the UI of lane 0 minus the UI of lane 1. The first model gave that difference to the odd bits of the counted pattern. At ss_100C_1v71 with duty code 16 and a 45 % clock the residual was -95.4 ps, and the model's eye came out at 167.2 mV against 151.4 mV on the transistor lane (10.4 %).

Lane 0 carries the even bits of every byte, and the lane counts from bit 24 of the RTL's stream, so the even counted bits are the ones sent on lane 0. The lane's own near-end wave agrees: at ss_100C_1v71 the edges into even bits came 10.4 ps late and those into odd bits 10.3 ps early, so the even bits were the short ones. The model now gives the even bits T + mismatch / 2. Computed again from the same block benches, its periodic eye of the lane's counted bits is 162.9 mV at ss_100C_1v71 (7.6 % above the lane) and 150.6 mV at tt_025C_1v80 (2.8 % above 146.5 mV). For a PRBS7 started from the all-ones state the two parities give 167.3 and 159.1 mV at ss_100C_1v71, so the parity alone moves the eye by about 8 mV there.

Note that the near-end edges move by about 10 ps either way at ss, while the mux residual of -95.4 ps moves the model's edges by 24 ps. We have not found where the lane loses the difference.
