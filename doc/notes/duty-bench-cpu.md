# Duty bench CPU: one reset for each set of starts

Every run of the duty decks starts from its own operating point, with the corrector's unit wells
started at their settled means and, in the loop, pad and held-code decks, the sense started at its
settled values. Both come in as `.ic` lines on parameters. ngspice reads an `.ic` value only when
it parses the deck, so a new start needs `alterparam` and `reset`, and a reset parses the whole
deck again. On the sweep deck at tt a load took 14.6 s (14.1 s of it subcircuit and parameter
expansion) and a reset 7.9 s, and on the loop deck the expansion alone took 22 s (`rusage all`,
scratch runs on a loaded machine). A source, on the other hand, can be changed between two
analyses with `alter` (`alter vchop dc = ...`, `alter @vclk1g[pulse] = [ ... ]`), and the parsed
circuit is kept.

The decks used to reset before every run. They now group their runs by what a reset reads (the
code, half bit and bank that set the well starts, and the sense start), and the deck's own
parameters hold the first run, so the first run needs no reset. A run whose starts differ from
the run before resets, and a run with the same starts alters only the sources that differ from
the run before. These runs share a parse:

- the two well runs (codes 0 and 31), whose wells start at vtune, so only the code lines change,
- the 55 % clock's sweep runs at codes 0 and 16, after the 45 % runs at the same codes,
- both chop phases at each code of the loop's characterisation,
- both chop phases at each held-code point, where the two phases' points agree,
- the pad's P0 and P2 runs at the held code.

A reset also drops the operating-point options that the control block sets (`noopiter`,
`gminsteps=0`), so every run used to find its operating point by direct iteration and gmin
stepping. Without the resets those options would apply, so the decks no longer set them, and
every operating point is found as before.

| Deck | Runs (tt, with the 55 % clock) | Loads | Resets before | Resets now |
|---|---|---|---|---|
| wells | 2 | 1 | 2 | 0 |
| corrector sweep | 9 (7 at the other corners and in the samples) | 1 | 9 (7) | 6 |
| loop characterisation | 4 | 1 | 4 | 1 |
| pad | 4 (3) | 1 | 4 (3) | 2 (1) |
| held codes | 4 | 1 | 4 | 1 when both phases hold the same points, 3 at most |

The duty loop characterisation that the model and lane benches run (wells, sweep and loop) goes
from 13 resets to 7.

## What is measured

Nothing read by the bench changed. At tt_025C_1v80, nominal, all 23 waveform files of the sweep,
the loop, the pad and the held-code decks are bit for bit those of the bench before the change
(commit 8fb705c). Against the CI run of 8a640ed, our runs
(`signoff sim signoff/lane.toml duty --corner ... --samples 0`, and `--samples 3 -j 2` at tt,
schematic with estimated wire loads) read:

| Figure | tt | ss_100C_1v71 | ff_n40C_1v89 | tt sample 1 |
|---|---|---|---|---|
| held dcc code, half, bank | 25, 1, 4 | 26, 1, 4 | 24, 1, 4 | 30, 1, 3 |
| ui_mismatch_ps | 3.36 | 14.29 | 6.07 | 5.49 |
| ui_mismatch_55_ps | 4.92 | | | |
| dcc_step_max_ps | 3.905 | 3.988 | 3.381 | 3.495 |
| dcc_range_ps | 116.65 | 120.44 | 104.25 | 109.50 |
| polarity_errors, held_code_errors | 0, 0 | 0, 0 | 0, 0 | 1, 0 |

The step, range and mismatch figures at the three corners, the 55 % figure and sample 1's
mismatch are those that CI printed, and so are the held code at tt (main's run) and at ss (26.5
in the pending row on the mismatch at ss). The other figures of the samples and the held code at
ff were not compared with CI. Samples 2 and 3 end at code 31 + 0, bank 0, not ready with
`dcc_timeout` and `dcc_rail`, which is where CI's samples stopped too. They now print no
`ui_mismatch_ps` and skip the held-code runs (see the pad polarities note), where CI printed 25.07
and 0.42 ps read at the rail.

## CPU

The machine was shared with other runs (load average 4 to 8 on 8 cores), and a run's CPU seconds
grew with the load by up to a third. The decks of the tt run were therefore run again in pairs,
the deck before the change beside the deck after it, at the same time:

| Deck | Before (CPU s) | Now (CPU s) |
|---|---|---|
| wells | 55.6 | 39.6 |
| corrector sweep | 180.5 | 163.5 |
| loop characterisation | 167.9 | 121.6 |
| pad | 225.6 | 191.3 |
| held codes | 167.3 | 122.8 |
| all five | 796.9 | 638.8 |

The duty loop characterisation (wells, sweep and loop) falls from 404 to 325 CPU s in these runs,
and the bench's own decks by a fifth. Each bench run on its own printed the following (delay
loop, duty loop, pad and held codes in brackets):

| Run | CPU |
|---|---|
| tt, before the change | 848 s (182, 317, 180, 115) |
| tt | 952 s (156, 371, 233, 147), at load 7.5 |
| ss_100C_1v71 | 614 s (99, 244, 126, 116) |
| ff_n40C_1v89 | 785 s (99, 326, 163, 165) |
| tt samples 1, 2 and 3 | 891, 599 and 735 s |

CI of 8a640ed gave 704 to 911 s a run. The single runs do not separate the change from the
load, which is why the pairs above are the comparison. Samples 2 and 3 take less because they
skip the held-code runs.

## Where the rest goes

Most of what remains is the analyses themselves, 23 transients at tt, and these are fixed by what
the bench reads. A sweep run is 2.8 ns at a 5 ps step (601 time points, about 2100 iterations,
15 s in the scratch run) and a loop run 5.6 ns (376 time points, 1900 iterations, 23 s). The
matrix load, which evaluates every device, takes two thirds of that time. The five loads and the
resets that remain are needed, because every code, half bit and bank starts its wells
differently, and a code change takes tens of ns to settle inside one run. So the bench stays
near 600 to 800 CPU s a run on this machine, and 240 s a run would need fewer or shorter
transients, which would change what is read.

## Mismatch samples

Only `ui_mismatch_with_mismatch` is judged in the duty bench's three mismatch samples, and it reads
the pad at the held code. In a sample the bench now leaves out the pad runs at the mid code and at
P2 and the held-code check, whose rows judge the nominal runs, and prints a line that says so, as
the line bench does for its held-code check. In the nominal duty run at tt_025C_1v80 on the
four-finger delay core the pad's four runs (mid code, held code, P2 and the 55 % clock's) took
333 CPU s and the held-code check 236 s of 1382 s; a sample keeps one pad run of its three and no
held-code check. `make held-samples` runs them in the samples.
