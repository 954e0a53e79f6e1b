# Delay loop: settling after a code change

The loop benches measure the comparator input on transistors and hand the training logic a first-order settling time constant, `settle_ns`. The multiplier's filter has two sections of 6 ns, and after a chop edge the comparator input behaves as a first-order lag of 13 to 18 ns (12.9 ns at ff_n40C_1v89, 16.3 ns at tt_025C_1v80, 17.7 ns at ss_100C_1v71, each taken 30 ns after the edge in the line bench).

A code change is much slower. After a step from code 60 to code 4 the comparator input first moves the wrong way for about 15 ns and then falls by about 0.08 mV a nanosecond, and 62 ns after the step half of the step is still left. As a first-order lag that is 92 ns at tt_025C_1v80, 91 ns at ss_100C_1v71 and 90 ns at ff_n40C_1v89, so the code step sets `settle_ns`. The multiplier filter alone settles well within the 150 ns wait, but a lag of 90 ns leaves about 19 % of a code step after it. The first-order figure is pessimistic for this shape of response, because the tail decays with about 45 ns.

The cause lies in the replica. Each stage biases its varactor from the tuning line through 60 kohm, and that node carries the 900 fF series MIM and the varactor itself, about 65 ns in all. The line's stages are biased the same way, so the main line follows a new code just as slowly. A smaller bias resistor (10 kohm gives about 11 ns) would bring the code step under the filter's own settling. This is the line's design and is not changed here.

In the first version of the bench the code was stepped inside one transient, 60 ns a code. It read 2.3 mV at code 32 in chop phase 0, where a run from that code's own operating point gives -0.66 mV, and part of that error was the reference's start (see the reference buffer's note). Each code now starts from its own operating point, where the varactor bias has settled.

## With the negative-capacitance stage and the comparator's preamplifier

With the delay stage that carries the negative-capacitance pair the code step settles faster, as a first-order lag of 51 ns at tt_025C_1v80, 60 ns at ss_100C_1v71 and 48 ns at ff_n40C_1v89. The multiplier's own settling grew instead. From the operating point the comparator input now decays with 18 to 24 ns, and 20 to 28 ns after a chop edge, against 10 to 15 ns and 13 to 18 ns before. The comparator's preamplifier pair (32 um by 1.25 um) adds roughly as much capacitance as the second section's own 0.3 pF, which then sat behind 20 kohm. The second section now has 10 kohm. In the line bench the comparator input then decays with 14.6 ns (tt_025C_1v80), 14.7 ns (ss_100C_1v71) and 11.8 ns (ff_n40C_1v89) from the operating point, 16.8, 19.6 and 13.7 ns after a chop edge, and the code step sets `settle_ns` at 43.3, 45.2 and 41.6 ns.

## With the gain-stage multiplier, and shorter holds

The delay-loop characterisation ran 172 to 213 CPU s of the line bench's 262 to 333 s, and it also runs inside the model, lane and duty benches. Its deck simulates 400 ns in all (each code from its own operating point, 64 ns holds), and the circuit costs about 0.5 CPU s a simulated nanosecond at the 50 ps maximum step. The maximum step rarely binds, because the simulator's own step has a median of 23 ps all through the run.

The holds are now 40 ns, and each held value is extrapolated from three 4 ns window means, 8 ns apart, that end at the strobe, as the final value of a decaying exponential. Where the three means do not decay (a settled or ringing input), the last mean is taken as read. The deck now simulates 256 ns.

Comparator input at the end codes, line-bench deck at nominal, schematic with estimated wire loads (tt_025C_1v80 and ff_n40C_1v89, in mV):

| Reading | tt v(4, 0) | tt v(4, 1) | tt v(60, 0) | tt v(60, 1) | ff v(4, 0) | ff v(60, 0) |
|---|---|---|---|---|---|---|
| 64 ns holds, read at the strobe | 41.93 | -40.49 | -23.23 | 22.99 | 55.75 | -22.59 |
| 64 ns holds, extrapolated | 42.73 | -42.74 | -24.32 | 24.39 | 56.40 | -23.04 |
| 48 ns holds with KLU, read at the strobe | 40.52 | -36.68 | -21.38 | 20.67 | 54.10 | -21.21 |
| 48 ns holds with KLU, extrapolated | 42.72 | -42.73 | -24.23 | 24.32 | 55.93 | -22.96 |
| 40 ns phase 0, extrapolated from the 48 ns run | 42.69 | | -24.16 | | 55.86 | -23.04 |
| 32 ns phase 0, extrapolated from the 48 ns run | 41.82 | | -25.10 | | 55.64 | -23.25 |

So the 64 ns holds were still 1 to 2 mV short, and the extrapolation from 40 ns agrees with that from 48 and 64 ns within 0.2 mV, while 32 ns leaves up to 0.8 mV. Two other ways were tried and left out. A 100 ps maximum step saved about 20 % but read code 32 1.0 mV (tt) and 1.6 mV (ff) low against the 50 ps step, and KLU saved under 5 % in a whole-bench comparison, which is within the spread that the machine's load gives. Alternated short runs later showed about 15 % of a loop transient (note on the line bench's CPU), so the loop decks now run on KLU.

The code step is now read 38 ns after it, against 62 ns before, so its first-order equivalent grows from 42 to 47 ns to 59 to 62 ns over the corners and samples, because the response starts the wrong way. That makes `settle_ns` pessimistic for the training plant.

| Line bench, tt_025C_1v80 | Delay loop (CPU s) | Whole bench (CPU s) | Held code | delay_two_stage_ps |
|---|---|---|---|---|
| nominal, 64 ns holds | 203 | 317 | 43.0 | 497.56 |
| nominal, 40 ns holds | 88 | 152 | 42.5 | 495.16 |
| sample 1, 64 ns holds | 198 | 319 | 43.0 | 474.18 |
| sample 1, 40 ns holds | 104 | 179 | 43.0 | 474.18 |
| sample 2, 64 ns holds | 203 | 315 | 43.0 | 486.16 |
| sample 2, 40 ns holds | 100 | 170 | 43.0 | 486.16 |
| sample 3, 64 ns holds | 213 | 333 | 43.5 | 478.36 |
| sample 3, 40 ns holds | 83 | 152 | 44.0 | 480.52 |

With 40 ns holds the line bench gave, at nominal and in samples 1 to 3, 491.44, 479.82, 486.51 and 478.12 ps at ss_100C_1v71 (held codes 37.0, 36.0, 37.0, 36.5) and 501.85, 486.26, 499.38 and 478.14 ps at ff_n40C_1v89 (42.5, 43.5, 45.5, 41.0), every run ready with no wrong decision sign. Those runs shared the machine with other work, and the delay loop took 79 to 127 CPU s of 161 to 243 s, so CPU figures from a loaded machine read high.

The characterisation stays above 60 CPU s. That would take holds near 25 ns, under two time constants of the comparator input, where the extrapolation already misses by up to 0.8 mV at 32 ns. The multiplier filter and the replica's varactor bias would have to settle several times faster first.

## A wrong sign at the end of a short hold

After the arrayed devices got their `mult` (see the note on their mismatch), the line bench's
sample 1 at ss_100C_1v71 (schematic, `signoff sim` with three samples) counted one wrong decision
sign. Its curves had a path offset of -8 mV, and in chop phase 1 at code 60 the input settled
toward +6.54 mV from -22.9 mV in phase 0. At the strobe, at the end of the 40 ns hold, it had
reached only +2.03 mV, and the comparator, untrimmed in this characterisation, decided 0. The
sample's comparator run gave an offset of 0.006 mV, but that is a separate ngspice run, which is
not promised the same draw. The logic trims the comparator and waits 152 ns before each
decision, so the loop itself did not see this: the sample trained ready (13.72 us) and held
476.43 ps. The polarity row is judged at nominal, where every corner gave none, and samples 2 and
3 at ss and every sample at tt and ff gave none either. A longer hold at the end codes would
remove it at the cost of CPU.

## Settling time against the logic's wait

Every part of `settle_ns` is read at the bench's corner and in its sample: the decay from the operating point, the chop edge and the code step, each from the characterisation run. The largest of the three is handed to the plant, and a constant enters only where a step has already settled below 1 % (the bound that 1 % would give). The line bench prints it as `dll_settle_ns` beside `dll_wait_ns`, the logic's wait from a code change to the next strobe, which it reads from `DLL_SETTLE_CYCLES` of `dewtap_ctrl` (19 word clock cycles of 8 ns, 152 ns). At tt_025C_1v80 nominal the code step sets 61.6 ns, so the logic waits 2.47 settling times, and a first-order lag would leave 8.5 % of a step at the strobe. The comparator's own decision time (`comparator_delay_ns`, 1.544 ns in the same run) is measured in the same way, and the training harness waits it before answering `cmp_q`.
