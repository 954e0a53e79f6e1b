# Duty loop: residual UI mismatch at typical

The duty bench (`signoff sim -j 1 --samples 0 signoff/lane.toml duty --corner tt_025C_1v80`) trained the duty loop on its transistor curves and measured the pad on transistors at the held code. It was run at typical only, once with the fifth corrector attempt and once with the sixth (see the corrector's design note).

| Figure | fifth attempt | sixth attempt |
|---|---|---|
| delay loop held code | 40, half 0 | 40, half 0 |
| duty loop held code | 25, half 0 | 22, half 1 |
| ready, flags | ready, none | ready, none |
| comparator offset, trim step | 0.111 mV, 0.226 mV | 0.111 mV, 0.226 mV |
| comparator input, code 16 (phase 0, phase 1) | +39.25 mV, -24.10 mV | +19.78 mV, -13.65 mV |
| comparator input, code 31 (phase 0, phase 1) | -24.78 mV, +16.93 mV | -29.41 mV, +19.08 mV |
| polarity_errors | 0 | 0 |
| dcc_step_max_ps (of the steps 0-1, 15-16, 30-31) | 4.96 | 3.77 |
| smallest of those steps (ps) | 4.36 | 3.19 |
| dcc_range_ps | 149.5 | 113.1 |
| ui_mismatch_raw_ps (mid code) | 81.77 | 56.43 |
| ui_mismatch_ps (held code) | 14.15 | 12.13 |
| CPU | 857 s | 866 s |

The sixth attempt misses the 12 ps row by 0.13 ps. Two causes are known. The sense reads the mean of the CML clock, and the clock's edges are not mirror images, so the loop balances the mean a few ps of high time away from the crossings' balance (see the duty sense note). The cause lies in `clk_cml` and is not fixed here.

The characterisation also reads the phase-0 value at code 16 while it is still moving. The sense starts from node voltages estimated from the clock buffer's mean a few ns after the operating point, and the two phase values give path offsets of +3.1 mV at code 16 and -5.2 mV at code 31, which a settled sense would make equal. The difference can move the chopped balance by up to about half a code. A longer first hold would remove it and costs about 6 CPU s a ns.

The bench takes about 14.5 CPU minutes a run against 4: 140 s for the delay loop, 498 s for the corrector sweep and the two 59 ns duty-loop runs, 133 s for the pad and the rest for the comparator and two trainings in Icarus.
