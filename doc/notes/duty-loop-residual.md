# Duty loop: residual UI mismatch at typical

The duty bench (`signoff sim -j 1 --samples 0 signoff/lane.toml duty --corner tt_025C_1v80`) trained the duty loop on its transistor curves and measured the pad on transistors at the held code. It was run at typical only.

| Figure | tt_025C_1v80 |
|---|---|
| delay loop held code | 40, half 0 |
| duty loop held code | 25, half 0, ready, no flag |
| comparator offset, trim step | 0.111 mV, 0.226 mV |
| comparator input, code 16 (phase 0, phase 1) | +39.25 mV, -24.10 mV |
| comparator input, code 31 (phase 0, phase 1) | -24.78 mV, +16.93 mV |
| polarity_errors | 0 |
| ui_mismatch_raw_ps (mid code) | 81.77 |
| ui_mismatch_ps (held code) | 14.15 |
| CPU | 857 s |

The held code misses the 12 ps row by 2.2 ps. Two causes are known. The sense reads the mean of the CML clock, and the clock's edges are not mirror images, so at typical the loop balances the mean about 7 ps of high time short of the crossings' balance. That alone is about 14 ps of UI mismatch at the clock, and it is what the CML mux then passes to the pad. The cause lies in `clk_cml` and is not fixed here.

The characterisation also reads the phase-0 value at code 16 while it is still rising by about 0.3 mV a ns. The sense starts from node voltages estimated from the clock buffer's mean a few ns after the operating point, and that estimate was about 10 mV short. A value a few mV low moves the chopped balance by up to half a code, about 2 ps of high time. A longer first hold would remove that and costs about 6 CPU s a ns.

The bench takes 14 CPU minutes a run against 4: 165 s for the delay loop, 481 s for the corrector sweep and the two 59 ns duty-loop runs, 134 s for the pad and the rest for the comparator and two trainings in Icarus.
