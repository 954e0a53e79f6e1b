# Delay loop: decisions at the held code

The plant that the logic trains on is built from the replica's AC phase and two short transients of the loop (see the note on the delay loop's plant), so the line bench checks the lock on transistors after training. For each chop phase it takes the mean of that phase's last 16 decision codes from the training trace, rounds it to a half step and sets the tuning DAC one code below and one code above it, keeping the half bit (the half step goes through the DAC's `half` pin). The comparator must decide differently at the two points of a phase, and `held_code_errors` counts the phases where it does not. Each phase is checked at its own average because the two phases' balances differ by the path and comparator offsets, which the chop cancels only in their mean. With 1.5 codes of offset a phase, a balance of 32.3 holds 32.0, and points at 31 and 33 would give each phase the same sign twice. That case is a test of the bench (phase averages 33.5 and 30.5 from two trackers on a plant loop, no error at their own points, two at the mean's).

The points run in the plant's own ngspice process, kept open through the training, from `chop`, the code lines and `trim` of the logic through `dewtap_loops` to `cmp_q`, at the trim that the logic held. So a mismatch sample holds the very devices of the plant's runs. A point that fails there runs again in a deck of its own, which instantiates the same devices in the same order. Each point is held for the plant's settling time (`settle_ns`, 84.4 ns at tt_025C_1v80 on the extracted line) before the strobe, and the next point is applied as the strobe falls, as in the logic.

| Point | Run | Comparator input at the strobe | Plant's input | q |
|---|---|---|---|---|
| phase 0, code 41.5 | from the operating point | 1.926 mV | 1.986 mV | 1 |
| phase 1, code 41.5 | after the chop edge | -1.811 mV | -1.872 mV | 0 |
| phase 0, code 43.5 | from the operating point | -1.011 mV | -0.888 mV | 0 |
| phase 1, code 43.5 | after the chop edge | 0.980 mV | 1.002 mV | 1 |

These are from the line bench at tt_025C_1v80 nominal (schematic with estimated wire loads, `signoff sim`, run of 4996f85). The plant's input is the interpolated curve plus the comparator's offset left after the trim. Both phases averaged 42.5, which the logic held.

## How the points are run

Points at one setting share a transient when their decisions differ (both below or both above the balance, one in each phase), so the chop edge between them moves the input across the balance. A point that has not settled then reads the wrong sign, and the check fails instead of passing. Every other point starts from its own operating point in its own transient of the same ngspice run. No transient steps the code.

The input leaves the operating point with a start transient of about 8 mV that peaks 10 ns in and decays with about the multiplier filter's time constant (16.3 ns at tt_025C_1v80). It follows the chop, so in either phase it reads as a code below the balance, and after one settling time it still left 0.3 to 0.6 mV. Below the balance that helps a point pass. Above it the point reads too close to the balance. With the lead-in on transients below the balance only (run of 58a2303 at tt_025C_1v80, three characterised codes) the points above it read 0.163 mV against the plant's 0.782 mV in sample 3 and 0.335 mV against 0.967 mV in sample 1, still with the right sign. Every transient therefore starts two filter time constants (28 to 39 ns over the corners) before its first point. With that lead-in the first point below the balance at nominal read 1.926 mV, where it read 2.281 mV without.

## A chained transient failed on a good lock

The first version (line bench at tt_025C_1v80 nominal, schematic, three characterised codes) chained all four points in one transient: the below point of the phase held higher, the other phase's below point, that phase's above point and the first phase's above point. Every step then came toward its point from the balance's side. At tt_025C_1v80 the phase averages were equal, so one step of two codes remained (41.5 to 43.5 in phase 1). One settling time after it the input read 0.079 mV against the plant's 0.974 mV, and the comparator decided 0, which gave one held-code error on a lock that the separate transients pass. After a code step the input first moves the wrong way for about 8 ns and then leaves a third of the step after 61.6 ns, because the replica's varactor bias follows the tuning line slowly (see the note on the delay loop's settling). With a path offset the two phases' points lie several codes apart (9, 5 and 1 codes in samples 1 to 3 at tt_025C_1v80), and a chain would step that far. Holding each step for the logic's own wait of 152 ns would cost about twice as much CPU.

## The comparator in a mismatch sample

The plant's comparator comes from the comparator bench's own deck, whose devices are not those of `dewtap_loops` in the same order, so in a sample its offset is another draw than that of the comparator in the loop deck. The trim that the logic held then does not cancel the loop deck's comparator exactly, and two draws differ by about 1.4 mV (one sigma of the difference), more than a code. In samples 1 to 3 at tt_025C_1v80 every decision followed the sign of its input, the smallest input being 0.729 mV, and the plant's inputs came within 0.3 mV of the transistors'. A check that must hold in every sample would need the comparator read in the loop deck's own run.

## Three characterised codes missed the balance at ss and ff

With the delay loop read at codes 4, 32 and 60, the line bench held 36.5 at ss_100C_1v71 and 43.0 at ff_n40C_1v89 (nominal, schematic, run of 048a747). At ss both phases read 37.5 as a code below the balance (0.479 mV in phase 0 and -0.239 mV in phase 1, where the plant expected -0.379 mV and 0.453 mV), so `held_code_errors = 2`. At ff phase 1 read 42.5 as a code above it (1.152 mV against -0.827 mV), one error. The curve is not straight between 32 and 60. At ss it is flatter than the chord up to about 40 and steeper beyond, and at ff it lies about 1.5 mV below the chord near 42, so from the slopes at the points the transistors balance near 38 at ss and near 42 at ff. The line bench now reads the loop at 4, 36, 44 and 60. Then ss held 38.5 and ff 41.5 with no held-code error, the plant's inputs at the points came within 0.5 mV of the transistors', and the two-stage delay moved from 489.82 to 496.4 ps at ss and from 503.44 to 498.64 ps at ff. The fourth code costs one more 48 ns run in the characterisation. The model, lane and duty benches still read 4, 32 and 60.

## Results at the corners

Line bench on 4996f85, schematic with estimated wire loads, nominal at each corner and three mismatch samples at tt_025C_1v80 (`signoff sim`, two runs at a time on a shared machine):

| Run | Held code | Phase averages | Smallest input at a point | held_code_errors | delay_two_stage_ps |
|---|---|---|---|---|---|
| tt_025C_1v80 | 42.5 | 42.5, 42.5 | 0.980 mV | 0 | 495.16 |
| ss_100C_1v71 | 38.5 | 38.5, 38.5 | 0.239 mV | 0 | 496.4 |
| ff_n40C_1v89 | 41.5 | 41.5, 41.5 | 0.928 mV | 0 | 498.64 |
| tt sample 1 | 44.0 | 39.5, 48.5 | 1.031 mV | 0 | 480.51 |
| tt sample 2 | 41.0 | 38.5, 43.5 | 1.508 mV | 0 | 478.53 |
| tt sample 3 | 42.5 | 41.5, 43.5 | 0.729 mV | 0 | 476.86 |

At ss the curve is shallow (about 0.6 mV a code near the held code), so the point below the balance in phase 1 read only 0.239 mV.

## CPU

Each point costs its hold, and each transient its lead-in and its operating point, so the held-code run simulates about 345 ns with the points at two settings and about 410 ns at four, at about 0.5 CPU s a simulated nanosecond, as the characterisation does. In the runs above it took 150 to 220 CPU s against 137 to 181 s for the characterisation at four codes, and the whole bench 339 to 449 s, with the machine's load near 7 of its 8 cores. Giving the lead-in only to transients that start below the balance would save about a tenth at two settings and a sixth at four. The transients now follow each other with their sources altered in place of a reset (note on the line bench's CPU), and CI runs the check at the nominal corners only, where its row judges it, because in the nine samples it cost about 30 CPU minutes. `make held-samples` runs it in the samples.

## In the samples on the four-finger extraction

`make held-samples`' two commands on the tree of d7ef001 (extracted delay core with four varactor
fingers a side; the three nominal line runs that the command also starts were stopped, since CI
runs the same decks). Held-code errors:

| Corner | Sample 1 | Sample 2 | Sample 3 |
|---|---|---|---|
| line, tt_025C_1v80 | 0 | 0 | 0 |
| line, ss_100C_1v71 | 1 | 0 | 2 |
| line, ff_n40C_1v89 | 0 | 0 | 0 |
| duty, tt_025C_1v80 | 1 | 0 | 0 |

In line sample 1 at ss the chop phases average 42.5 and 11.5. Phase 1's points read -0.016 mV at
code 10.5 and +0.390 mV at 12.5 on transistors, so its balance lies inside the window, less than a
tenth of a code above 10.5, and the comparator decided 1 on both. In line sample 3 at ss (phase
averages 30.5 and 28.5) the comparator decided 1 on -0.578 and -0.647 mV, and in duty sample 1 on
-1.232 mV: the loop deck's comparator kept 0.6 to 1.2 mV of offset after a trim that the plant
took from the comparator bench's own draw, the cause named above. Each of these samples trained
ready and held its row (two-stage delay 498.36 and 511.30 ps, even/odd mismatch 3.93 ps). The
line's samples took 1219 to 1537 CPU s each with the check, the duty's 1202 to 1229 s.

