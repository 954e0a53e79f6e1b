# Logic bench

The logic bench runs `rtl/dewtap_ctrl` in Icarus under cocotb and closes both loops on the Python plant of `dewtap.loops`. At every comparator strobe the plant answers `cmp_q` from the codes, chop phase, select, zero, trim and trim half step that the RTL drives. Each loop's filtered input settles toward its new value with the loop's own time constant after every change of code or chop, so a decision taken before the settling wait is over reads the old value. The plant follows the section "Decision polarity" of "Control logic and loop interface".

Run it with `python3 benches/logic/run.py`. It prints one line for every case, `pass` or `miss` with its figures, and then `failures`, `cases` and `reset_unknowns`. A case whose simulation fails counts as a miss, and the bench then exits non-zero. Build folders go under `$SIGNOFF_DIR`, or `build/logic` when that is not set. A whole run takes about 100 CPU seconds.

## Plant curves

The curves are synthetic and belong to the bench. Both loops have a gain of 2 mV a code at the balance and flatten away from it (a tanh limited to 40 mV for the multiplier and 150 mV for the duty sense). The delay loop's filter settles with 35 ns and the duty loop's with 20 ns, against the logic's waits of 150 ns and 100 ns. The comparator's trim step is 0.5 mV and its half step 0.25 mV. The fast-corner duty cases use 3.62 ps a corrector step and 0.8 mV of sense output a picosecond, so a 45 % clock puts the duty balance at code 15.5 + 50 / 3.62 = 29.31.

The duty curve moves with the offset bank by 6.0 codes a bank code (six fine units a bank step), or by the bank step that a case names, so the balance that a case sets is the one at bank code 4. The curve is given from code -96 to 127.5, so it still holds the balance wherever the bank's reach puts it. A held code passes when code + half / 2 is within half a step of the balance as the corrector sees it at the bank code that the case expects. Every trained case also asks for its exact flags and bank code, and that the registers read the ports.

The S1 cases use a comparator offset of 1 mV + 1 nV, which the trim cancels to 1 nV, so both chop phases see one balance. Every other case has no comparator offset, and the trim then leaves +0.25 mV.

## Cases

| Case | Plant or stimulus | Passes when |
|---|---|---|
| cold_training | balances 31.3 and 16.2, no offsets, then idle and return | ready, no flag, bank 4, both codes held, cold training within 20 us, the same after the return |
| offsets_plus3, offsets_minus3 | comparator and both path offsets at +3 or -3 codes (6 mV) | ready, no flag, both codes held, trim residual from zero to half a trim step |
| offsets_comparator_plus3_path_minus3, offsets_comparator_minus3_path_plus3 | comparator and path offsets of opposite signs | as above |
| duty45_fast_step_1.5mV, duty45_fast_step_4.5mV | 45 % clock at 3.62 ps a step, comparator offset 1.5 mV or 4.5 mV | the search ends at 29, one bank step to code 3 (balance 23.31), ready, no flag, duty code held, no duty code at 0 or 31 anywhere in the trace |
| duty45_fast_step_4.5mV_mid_code_2ps_high | as above at 4.5 mV, with the mid code 2 ps high (balance 29.86) | as above |
| balance_28.05, balance_28.95 | both balances at 28.05 or 28.95, comparator trimmed exactly | the duty search ends at 28, one bank step to code 3 (balance 22.05 or 22.95), ready, no flag, both codes within half a step, both phases of each loop averaging the same code pair |
| duty_balance_30.3, duty_balance_30.7 | duty balance at 54.3 or 54.7, which four bank steps bring to 30.3 or 30.7 | bank 0 after four re-searches, ready, duty rail flag alone, duty code within half a step, cold training within 20 us |
| duty_balance_31.6 | duty balance at 31.6, then idle and return | one bank step to code 3 (balance 25.6), ready, no flag, duty code held, cold training within 20 us, the same after the return |
| duty_bank_high | duty balance at 47.4, then idle and return | four bank steps to code 0 (balance 23.4, the fourth after a search that ended at 29), otherwise as above |
| duty_bank_low | duty balance at -14.0 with 6.6 codes a bank code, then idle and return | three bank steps to code 7 (balance 5.8), otherwise as above |
| duty55_shift_3sigma | 55 % clock at 3.6 ps a step with the corrector's own shift at 3 sigma (71.4 ps) the same way, balance -18.22 | four bank steps to code 8 (balance 5.78), ready, no flag, duty code held, cold training within 20 us |
| duty45_shift_3sigma | 45 % clock as above, balance 49.22 | four bank steps to code 0 (balance 25.22), otherwise as above |
| dll_balance_beyond_range | delay balance at code 70 | never ready, delay time-out and rail flags, duty flags clear |
| dcc_balance_beyond_range | duty balance at code -30, beyond the reach of four re-searches (-6 at bank 8) | never ready, duty time-out and rail flags, bank 8, delay flags clear |
| dcc_beyond_bank_high | duty balance at code 60, beyond the bank's reach (36 at bank 0) | never ready, duty time-out and rail flags, bank 0, delay flags clear |
| comparator_stuck_high, comparator_stuck_low | comparator offset of +0.5 V or -0.5 V | never ready, trim rail and both time-out flags, bank 4 (the duty phases end at opposite rails) |
| idle_drift | balances 31.4 and 24.3, moved by +8 delay codes and -5 duty codes when idle starts, PRBS7 on | codes held before and after idle against their own balances, no flag, no data during idle |
| idle_drift_duty_from_29 | duty balance at 29.0, moved by +2 codes when idle starts | one bank step to code 3 in cold training (balance 23.0), ready before idle, bank kept through idle, ready after it at 25.0, no flag |
| idle_drift_duty_to_31.6 | duty balance at 53.2, which four bank steps bring to 29.2, moved to 31.6 when idle starts | trained before idle at bank 0, never ready after it, duty time-out and rail flags, bank kept at 0, delay flags clear |
| idle_drift_dll_timeout | balances 31.4 and 27.3, delay balance moved by +25 codes when idle starts | trained before idle, never ready after it, delay time-out flag set, delay rail and both duty flags clear |
| idle_drift_dcc_timeout | balances 31.4 and 27.3, duty balance moved by -25 codes when idle starts | trained before idle, never ready after it, duty time-out flag set, duty rail and both delay flags clear |
| preset_while_idle | preset 3 written while idle after training on preset 2, PRBS15 on | segments of P2 before and P3 after idle, codes held, no flag, no data during idle |
| idle_asked_in_training | balances 32.2 and 15.6, idle written 3 us into training, left 1 us after training ends | training runs to its end and then rests in idle (STATUS idle set, training and ready clear) with its codes kept and no flag, ready after the return with both codes held |
| refused_write | presets read after reset, a commit of 31 units, writes to STATUS, FLAGS, DLL and 0x9, a commit of 32 units | presets as after reset, every bad write refused and leaving the presets and the trained driver alone, the good commit stored |
| prbs7, prbs15 | `ser_data` bytes from the RTL's generator, 512 and 4096 bits | every bit equals `dewtap.prbs` from its all-ones seed |
| reset_in_training | reset held from the start, then asserted 3 us into a training | no output bit x or z in or after either reset, nor in any register after the first, the reset values of the control logic page (bank 4, STATUS 0x40) and the same outputs in both resets, ready and training low after them, a second training that ends ready |

`reset_unknowns` is the number of output bits that read x or z at the four checks of the reset case, together with the register bits that do after the first reset.

## Planted fault

`tests/faults/logic_chop_late.patch` pairs each decision with the chop phase of the decision after it. The bench must then report failures above zero, and the fault is judged by the logic bench row. With the patch applied to a copy of commit 43a2618, the bench reported 29 failures of 33 cases (the PRBS streams and the stuck comparators still pass), and without it none.

Two more slips were tried on copies of the same commit and are not kept. A half bit forced to 0 in `dewtap_loop` fails balance_28.95 (both loops hold 28.0) while balance_28.05 still passes, and the time-out bits removed from `flags` fail idle_drift_dll_timeout and idle_drift_dcc_timeout.
