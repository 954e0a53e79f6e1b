# Duty loop rail after the comparator trim

The logic bench closes the duty loop on a 45 % clock at the fastest corner's corrector step of 3.62 ps, with 0.8 mV of sense output a picosecond (2.9 mV a code). With the mid code exactly centred the balance sits at code 29.31, and training ends ready with 1.5 mV and with 4.5 mV of comparator offset (duty code 29.5, highest duty code in the trace 30).

The architecture allows the mid code to be off by 2 ps, which moves the balance to 29.86. With 4.5 mV of offset and a trim step of 0.5 mV, the trim ends at 8 and leaves +0.50 mV, which is 0.17 code. The high phase then balances at 30.03, its tracker steps between 30 and 31, and code 31 sets the duty rail flag, so training never reaches ready (case `duty45_fast_step_4.5mV_mid_code_2ps_high`). Without the flag the loop would have held code 30.0, 0.14 code from the balance. A run at 1.5 mV ends the same way (trim 2, +0.50 mV left), and one at 1.4 mV passes (trim 2, +0.40 mV left, duty code 29.5).

The cause is the trim residual. A one-bit search ends on the last trim whose decision was 1, so it leaves between zero and one whole step of positive offset, not half a step. A step of 0.5 mV therefore leaves up to 0.5 mV, while the duty budget counts on at most 0.3 mV. The high phase crosses code 30 once the residual exceeds (30 - 29.86) x 2.9 mV = 0.40 mV.

Two fixes would serve, and neither lies in the bench. A comparator trim step of at most 0.3 mV keeps the residual inside the budget, although a step of 0.3 mV reaches only 4.5 mV above zero, which is 3 sigma of a 1.5 mV offset with nothing to spare. Or the rail flag can be set only when a phase asks to move past its rail (a decision up at full scale or down at zero), so a tracker that reverses on the rail code does not fail the training. The case stays in the bench as a miss until one of them is made.
