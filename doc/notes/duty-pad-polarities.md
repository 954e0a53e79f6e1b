# Duty bench: the pad on both polarities, the bank step, the 55 % clock and the held codes

The duty bench trains the logic on the duty loop's transistor curves and then reads the pad at the
code the logic holds. This note describes how it reads the pad and what it adds around the
training since the single 1010 read.

## The pad read

The CML mux captures both lanes on the rising edge of `ckp` and sends lane 0 first. Each pad run
holds the lanes static behind 50 ohm with 50 ps edges, lane 0 high and lane 1 low, and swaps them
once at least 0.3 ns from a capture edge. The mux then sends 1010, one repeated bit (lane 1's
old bit and lane 0's new one) and 0101. The bit just before the repeated bit is always a lane 0
slot and the one just after it a lane 1 slot, so the reading does not depend on the path's
polarity or on which pattern comes first.

For each pattern the bench takes the lane 0 slot minus the lane 1 slot and the one-bit minus the
zero-bit length over two bits. With e the even/odd mismatch and p the pulse-width distortion, the
pattern whose lane 0 carries the ones reads e + p and the other e - p, so e is half the sum of the
lane readings and p half the sum of the one-minus-zero readings. A crossing moved by d makes a
one-bit 2 d longer and a zero-bit 2 d shorter, so p reads 4 d.

| Part of the run | Bits |
|---|---|
| before the read | from the start to 3 ns |
| 1010 reading | two bits |
| left out | two bits before the repeated bit, whose ends move while the lane 0 latch takes its new bit (about 30 ps on the last one) |
| repeated bit | left out |
| left out | two bits while the line settles |
| 0101 reading | two bits |

The swap lands at the pad 1.1 to 1.2 ns later, and each run stops 4.8 ns after the swap, about
10 ns in all. Reading four bits a pattern instead of two moved e by at most 0.4 ps in the runs of
the three corners, and a 10 ps time step instead of 5 ps moved e by 0.33 ps and p by 0.03 ps at
typical, for 27 % less CPU.

The pad is read at the flat preset P0, where the mux's even/odd mismatch reaches the pad in full,
at the held code (`ui_mismatch_ps`, `pulse_width_distortion_ps`) and at the mid code 15 + 1/2
(`ui_mismatch_raw_ps`), and at the channel preset P2 at the held code (`ui_mismatch_p2_ps`).

## Starting each run settled

Each run starts from its own operating point, and three slow parts are started near their
settled state. The sense starts at its settled voltages, as before. Every corrector unit's well
starts at its settled mean (see the note on the corrector's wells). The bench clock stands still
at the operating point with `ckp` high, so the mux's capture latches and h1 hold there. The capture
latches start at the lanes' levels, so no wrong bit comes out of their metastable point, and h1,
which the selector passes at that moment, starts balanced. The line then starts from a balanced
input and its varactor wells (60 kohm, about 36 ns) near their means for a 1010 pattern. Started
from a static input instead, the line read 30 ps more pulse-width distortion at ff.

## The offset bank

The corrector sweep runs code 16 again at bank code 5. One bank step moves the high time by 3.5
to 3.8 ps, about one fine code, and the bench hands that step, in fine codes, to the duty loop's
plant as `bank_step` and prints it as `dcc_bank_step_codes`. The pad, the held-code runs and the
55 % run use the bank code that the logic holds (`dcc_bank`), the reset code 4 until the logic
drives the bank.

## The loop's curves and the 55 % clock

The loop is characterised on transistors at codes 0 and 31 in both chop phases. The sense is
linear and the clock's mean follows its high time, so each phase's comparator input lies on a line
in the corrector's high time, and the sweep gives the high time at codes 0, 1, 15, 16, 30 and 31.
The loop's curves are that line at those codes, so any clock from 45 % to 55 % balances between
the characterised codes, and a balance outside them (for a bank code that the sequencer would
move) is carried along the end segments.

At typical the bench also trains the logic for a 55 % bench clock. The corrector passes most of the
clock's extra 100 ps of high time on, and the sweep runs codes 0 and 16 with the 55 % clock to read
what it adds on top. In the first version, which took the 100 ps alone, the pad run with the 55 %
clock found 3.75 ps more high time than predicted at code 2 + 1/2. The 55 % curves are the same
lines at the high times of the 55 % clock, so no second characterisation on transistors is needed.
The pad is then read with the 55 % clock at the code held for it (`ui_mismatch_55_ps`).

## Settling and the held codes

The settling time of the loop's plant comes from the sense's time scale that the sweep fits at the
corner: the drawn two-pole sense, driven from the clock buffer's load, scaled by that factor,
leaves a residual of a step after the logic's wait, and `duty_settle_ns` is the first-order time
constant that leaves the same residual. It reads 23.5 ns at tt, 31.9 ns at ss and 17.0 ns at ff
(runs below), against the logic's wait of 104 ns.

After training, each chop phase's own held average minus and plus one code (with the half bit
kept and the rail setting where a side would pass the rail) is run on transistors through
`dewtap_loops`, and the two decisions of each phase must differ (`held_code_errors`). Each point
runs from its own operating point with its sense and wells started settled, as the
characterisation does, and the decision is read 3 ns after the strobe, because within a code of
the balance the comparator takes about 2 ns to decide at ss. Chaining the four points in one
transient would need each step to settle: a step of two codes has to fall below half a code, about
1.4 settling times, so three steps take more than 100 ns at 5 to 6 CPU s a ns, against four runs
of 6.6 ns from settled starts.

## A training without ready

A training that ends without ready, or with a time-out flag, holds no trained code, so nothing
read at its last code is a trained figure. In that case the bench skips the pad runs and the
held-code runs at that code. It prints no `ui_mismatch_ps`, `pulse_width_distortion_ps`,
`ui_mismatch_p2_ps`, `dcc_bank` or `held_code_errors`, so their rows fail on a missing figure,
and it says so on stderr. The sweep's figures, `ui_mismatch_raw_ps`, `dcc_bank_step_codes`,
`duty_settle_ns` and `polarity_errors` do not depend on the training and are still printed. The
same holds for the 55 % clock's own training and `ui_mismatch_55_ps`. Every run prints the
training's ready bit and flag bits as `training_ready` and `training_flags` (and
`training_55_ready`, `training_55_flags` at typical), with the flags in the order `dll_timeout`,
`dll_rail`, `dcc_timeout`, `dcc_rail`, `preset_timeout`, `trim_rail` from bit 0. A rail flag
alone, with ready, keeps the trained code.

Before this, a sample whose loop timed out at the bank's end still printed the pad's reading at
the code where it stopped. Sample 3 at tt did so in the CI run of 8a640ed and read a passing
0.42 ps at the rail.

## Results

The duty bench (`signoff sim signoff/lane.toml duty --corner ... --samples 0`, commit 46a1d5f,
schematic with estimated wire loads, nominal) gave:

| Figure | tt_025C_1v80 | ss_100C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| delay loop held code | 42 + 1/2 | 36 + 1/2 | 43 |
| balance of the 45 % clock at bank 4 (code) | 25.83 | 26.59 | 24.42 |
| duty loop held code, bank | 25 + 1/2, 4 | 26 + 1/2, 4 | 24 + 1/2, 4 |
| ui_mismatch_ps (P0) | 4.20 | 10.89 | 5.41 |
| pulse_width_distortion_ps (P0) | +0.19 | -0.25 | +1.43 |
| ui_mismatch_p2_ps | 3.11 | 4.72 | 4.86 |
| ui_mismatch_raw_ps (P0, mid code) | 94.10 | 51.64 | 128.04 |
| ui_mismatch_55_ps | 15.10 (held 0, bank 4, not ready) | | |
| dcc_step_max_ps | 3.905 | 3.946 | 3.449 |
| dcc_range_ps | 116.65 | 118.64 | 104.77 |
| dcc_bank_step_codes | 0.994 | 0.928 | 1.034 |
| duty_settle_ns | 23.49 | 31.87 | 17.04 |
| polarity_errors, held_code_errors | 0, 0 | 0, 0 | 0, 0 |
| CPU (delay loop, duty loop, pad, held codes) | 851 s (151, 322, 211, 126) | 686 s (118, 231, 160, 143) | 909 s (116, 353, 217, 184) |

With the wells started settled, the corrector's high time at each code is 12 to 17 ps longer than
the bench read before, so the 45 % clock now balances near code 26 at tt and ss and 24 at ff,
about three codes below where a centred range would put it. The 55 % clock's balance then lies
about two and a half codes below code 0 at the bank's reset code. The logic does not drive the
bank yet, so it holds code 0 with its time-out and rail flags, and the pad reads 15.10 ps. Bank
code 7 would bring that balance to about half a code, the last step the bank has. The 55 % run also
starts its wells from the 45 % clock's ramps, and its high time rises by 3 ps over the run, so its
figure carries about a ps of that.

The CPU figures come from a machine shared with other runs. The bench as it stood before these
changes took 457 CPU s at tt on the same machine, against 270 s in the sign-off run, so these runs
are about 1.7 times slower than that one.
