# Logic bench

The logic bench runs `rtl/dewtap_ctrl` in Icarus under cocotb and closes both loops on the Python plant of `dewtap.loops`. At every comparator strobe the plant answers `cmp_q` from the codes, chop phase, select, zero, trim and trim half step that the RTL drives. Each loop's filtered input settles toward its new value with the loop's own time constant after every change of code or chop, so a decision taken before the settling wait is over reads the old value. The plant follows the section "Decision polarity" of "Control logic and loop interface".

Run it with `python3 benches/logic/run.py`. It prints one line for every case, `pass` or `miss` with its figures, and then `failures`, `cases` and `reset_unknowns`. A case whose simulation fails counts as a miss, and the bench then exits non-zero. Build folders go under `$SIGNOFF_DIR`, or `build/logic` when that is not set. A whole run takes about 60 CPU seconds.

## Plant curves

The curves are synthetic and belong to the bench. Both loops have a gain of 2 mV a code at the balance and flatten away from it (a tanh limited to 40 mV for the multiplier and 150 mV for the duty sense). The delay loop's filter settles with 35 ns and the duty loop's with 20 ns, against the logic's waits of 150 ns and 100 ns. The comparator's trim step is 0.5 mV and its half step 0.25 mV. The fast-corner duty cases use 3.62 ps a corrector step and 0.8 mV of sense output a picosecond, so a 45 % clock puts the duty balance at code 15.5 + 50 / 3.62 = 29.31.

A held code passes when code + half / 2 is within half a step of the balance that the case sets.

## Cases

| Case | Plant or stimulus | Passes when |
|---|---|---|
| cold_training | balances 31.3 and 16.2, no offsets, then idle and return | ready, no flag, both codes held, cold training within 20 us, the same after the return |
| offsets_plus3, offsets_minus3 | comparator and both path offsets at +3 or -3 codes (6 mV) | ready, no flag, both codes held, trim residual from zero to half a trim step |
| offsets_comparator_plus3_path_minus3, offsets_comparator_minus3_path_plus3 | comparator and path offsets of opposite signs | as above |
| duty45_fast_step_1.5mV, duty45_fast_step_4.5mV | 45 % clock at 3.62 ps a step, comparator offset 1.5 mV or 4.5 mV | ready, no flag, duty code held, no duty code at 0 or 31 anywhere in the trace |
| duty45_fast_step_4.5mV_mid_code_2ps_high | as above at 4.5 mV, with the mid code 2 ps high (balance 29.86) | as above |
| balance_28.05, balance_28.95 | both balances at 28.05 or 28.95 | ready, no flag, both codes within half a step |
| dll_balance_beyond_range | delay balance at code 70 | never ready, delay rail flag |
| dcc_balance_beyond_range | duty balance at code -4 | never ready, duty rail flag |
| comparator_stuck_high, comparator_stuck_low | comparator offset of +0.5 V or -0.5 V | never ready, trim rail flag |
| idle_drift | balances 31.4 and 28.3, moved by +8 delay codes and -5 duty codes when idle starts, PRBS7 on | codes held before and after idle against their own balances, no flag, no data during idle |
| preset_while_idle | preset 3 written while idle after training on preset 2, PRBS15 on | segments of P2 before and P3 after idle, codes held, no flag, no data during idle |
| idle_asked_in_training | balances 32.2 and 15.6, idle written 3 us into training, left 1 us after training ends | training runs to its end and then rests in IDLE with its codes kept and no flag, ready after the return with both codes held |
| refused_write | presets read after reset, a commit of 31 units, writes to STATUS, FLAGS, DLL and 0x9, a commit of 32 units | presets as after reset, every bad write refused and leaving the presets and the trained driver alone, the good commit stored |
| prbs7, prbs15 | `ser_data` bytes from the RTL's generator, 512 and 4096 bits | every bit equals `dewtap.prbs` from its all-ones seed |
| reset_in_training | reset held from the start, then asserted 3 us into a training | no output bit x or z in or after either reset, nor in any register after the first, the reset values of the control logic page and the same outputs in both resets, ready and training low after them, a second training that ends ready |

`reset_unknowns` is the number of output bits that read x or z at the four checks of the reset case, together with the register bits that do after the first reset.

## Planted fault

`tests/faults/logic_chop_late.patch` pairs each decision with the chop phase of the decision after it. The bench must then report failures above zero.
