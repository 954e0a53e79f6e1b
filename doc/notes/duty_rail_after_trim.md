# Duty loop rail after the comparator trim

The logic bench closes the duty loop on a 45 % clock at the fastest corner's corrector step of 3.62 ps, with 0.8 mV of sense output a picosecond (2.9 mV a code). With the mid code exactly centred the balance sits at code 29.31, and training ends ready with 1.5 mV and with 4.5 mV of comparator offset (duty code 29.5, highest duty code in the trace 30).

The architecture allows the mid code to be off by 2 ps, which moves the balance to 29.86. With 4.5 mV of offset and a trim step of 0.5 mV, the five-decision trim ended at 8 and left +0.50 mV, which is 0.17 code. The high phase then balanced at 30.03, its tracker stepped between 30 and 31, and code 31 set the duty rail flag, so training never reached ready (case `duty45_fast_step_4.5mV_mid_code_2ps_high`). A run at 1.5 mV ended the same way (trim 2, +0.50 mV left), and one at 1.4 mV passed (trim 2, +0.40 mV left).

The cause was the trim residual. A one-bit search ends on the last trim whose decision was 1, so it leaves between zero and one whole step of positive offset, not half a step. A step of 0.5 mV therefore left up to 0.5 mV, while the duty budget counts on at most 0.3 mV. The high phase crosses code 30 once the residual exceeds (30 - 29.86) x 2.9 mV = 0.40 mV. The designed comparator's earlier step of 0.21 mV left at most 0.21 mV, but it spanned only +3.2 to -3.2 mV, short of the 4.5 mV case.

## Fix

The trim now has a half-step cell beside its five-bit code, as the corrector and the tuning DAC have, and the logic's search takes a sixth decision that tries the half step on top of the code found. The search then leaves at most half a step, 0.25 mV at 0.5 mV a step, over a range of about +8 to -7.5 mV. The comparator note gives the transistor figures of the new trim.

| Case (logic bench, plant step 0.5 mV, half step 0.25 mV) | trim before | residual before | trim after | residual after | duty codes in the trace | held duty code | result after |
|---|---|---|---|---|---|---|---|
| 4.5 mV, mid code 2 ps high (balance 29.86) | 8 | +0.50 mV | 8 and the half step | +0.25 mV | 16 to 30 | 29.5 | pass |
| 4.5 mV, mid code centred (balance 29.31) | 8 | +0.50 mV | 8 and the half step | +0.25 mV | 16 to 30 | 29.5 | pass |
| 1.5 mV, mid code centred | 2 | +0.50 mV | 2 and the half step | +0.25 mV | 16 to 30 | 29.5 | pass |

The figures after the fix are from one run of `python3 benches/logic/run.py`, in which all 21 cases passed and cold training took 13.24 us (13.11 us before, one trim decision less).

## Later change of the rail rule

The rail flag no longer holds `ready` low. A phase that dithers between 30 and 31 has found its
balance, so the loop holds 30.5 with the rail flag set as status, and only a time-out keeps
`ready` low. The case above would therefore end ready even without the half step, with the duty
rail flag set. The half step is kept, because the fast-corner duty cases also check that no duty
code reaches 31, which keeps both phases inside the corrector's fine range. The bench's cases
`duty_balance_30.3` and `duty_balance_30.7` cover the new rule ("Control logic and loop
interface", section Flags).

## With the four-bit bank

The sequencer now steps the offset bank whenever a duty search ends at code 28 or above (or 3 or
below), so the fast-corner 45 % cases above, whose searches end at 29, train one bank code lower,
at bank 3, where their balances read about six codes lower (23.31 and 23.86 in the logic bench).
A dither between 30 and 31 in cold training is then reached only at the end of the bank's four
re-searches, and the cases `duty_balance_30.3` and `duty_balance_30.7` set their balances there
(54.3 and 54.7 at bank 4, 30.3 and 30.7 at bank 0). The rail rule itself is unchanged.
