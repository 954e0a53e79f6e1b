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

## With the mirrored clock edges and a settled characterisation

Three changes followed. The CML clock buffer's two edges now mirror each other (see the edge
symmetry section of the note on its duty offset), the characterisation starts the sense at its
settled state and runs each code and chop phase on its own (see the note on the duty loop
characterisation), and the pad runs each code from its own operating point with the sense
started settled (see the note on the pad window). Before the last change the pad runs started
their sense at the operating point, and its uneven load moved the clock's crossings. At tt, codes
24 and 28 + 1/2 then read -2.78 and +17.16 ps at the pad, against -13.84 and +5.94 ps with the
sense started settled.

A scratch run of the pad deck at tt (delay loop code 43, the sense started settled, schematic with
estimated wire loads, nominal) gives the even/odd mismatch, signed as the even interval minus the
odd one, at the CML clock, at the CML mux output and at the pad:

| Code | CML clock (ps) | mux output (ps) | pad (ps) |
|---|---|---|---|
| 15 + 1/2 | -88.68 | -88.49 | -52.39 |
| 24 | -24.41 | -23.69 | -13.84 |
| 28 + 1/2 | +8.37 | +9.41 | +5.94 |
| 31 | +26.72 | +27.90 | +17.78 |

The mux adds about 1 ps, and the line, pre-drivers and driver at preset P2 pass about 0.6 of the
mux output's mismatch to the pad, without an offset of their own. The pad is balanced near code
27.4, where the sense is balanced too.

The duty bench (`signoff sim -j 1 --samples 0 signoff/lane.toml duty --corner ...`, schematic
with estimated wire loads, nominal) then gave:

| Figure | tt_025C_1v80 | ss_100C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| delay loop held code | 43, half 0 | 37, half 1 | 43, half 0 |
| comparator input, code 16 (phase 0, phase 1) | +47.52, -47.52 mV | +60.35, -60.35 mV | +29.00, -29.00 mV |
| comparator input, code 31 (phase 0, phase 1) | -13.59, +13.59 mV | -8.89, +8.89 mV | -17.74, +17.74 mV |
| drift before the strobe, largest | 0.020 mV/ns | 0.014 mV/ns | 0.021 mV/ns |
| polarity_errors | 0 | 0 | 0 |
| duty loop held code | 27, half 1 | 29, half 1 | 25, half 1 |
| ui_mismatch_raw_ps (mid code) | 51.73 | 23.42 | 107.69 |
| ui_mismatch_ps (held code) | 2.00 | 3.32 | 13.60 |
| CPU of the bench (delay loop, duty loop, pad) | 492 s (172, 163, 72) | 522 s (170, 170, 93) | 546 s (112, 231, 125) |

The 12 ps row is met at tt and ss and missed at ff by 1.6 ps. At ff the line, pre-drivers and
driver pass 2.3 times the mux output's even/odd mismatch to the pad, against 0.6 at tt, and add
the equivalent of 3.3 ps at the mux output. A scratch pad run at ff (delay loop code 43, the sense
started settled) read:

| Code | CML clock (ps) | mux output (ps) | pad (ps) |
|---|---|---|---|
| 22 + 1/2 | -17.55 | -18.02 | -40.76 |
| 25 + 1/2 | +2.30 | +1.94 | +13.60 |
| 28 + 1/2 | +21.98 | +21.74 | +49.74 |

The loop holds the CML clock within 2.3 ps of its crossing balance at ff, which is what the sense
can see. One half step of the corrector is 3.4 ps of clock mismatch there and 7.7 ps at the pad,
so the held code alone can leave up to 3.9 ps at the pad, and the pad's own offset takes the rest.
The pad balance lies near code 24.75 at ff and 27.4 at tt. Moving the sense's balance toward it
would take a fixed offset in the sense, set by the line and driver, and it is not made here.

## Mismatch samples

With mismatch (`signoff sim -j 1 signoff/lane.toml duty --corner ...`, samples 1 to 3 at tt and at ss,
schematic with estimated wire loads; ff was not run with mismatch) every sample stopped after the characterisation, because
the chopped signal was still positive at code 31, so no code lay on either side of the balance and
the RTL could not have held one. The corrector's high time at the sweep codes was shorter than at
nominal in every sample, by 10 to 39 ps:

| Run | high time at code 0 / 16 / 31 (ps) | comparator input at code 16 / 31, phase 0 (mV) |
|---|---|---|
| tt nominal | 393.9 / 452.4 / 508.8 | +47.52 / -13.59 |
| tt sample 1 | 364.2 / 415.9 / 470.2 | +86.23 / +29.69 |
| tt sample 2 | 369.8 / 419.6 / 469.4 | +84.16 / +31.75 |
| tt sample 3 | 383.9 / 430.4 / 478.5 | +71.19 / +16.62 |
| ss nominal | 391.2 / 452.5 / 510.5 | +60.35 / -8.89 |
| ss sample 1 | 370.5 / 421.0 / 473.6 | +99.20 / +37.92 |
| ss sample 2 | 371.2 / 422.4 / 472.2 | +97.50 / +39.40 |
| ss sample 3 | 381.0 / 431.8 / 482.5 | +84.83 / +22.53 |

At tt the loop balanced near code 27.4 at nominal, 13 ps of high time below code 31, so a
sample whose corrector loses more than about 13 ps of high time near the top codes cannot be
corrected. All the samples
moved the same way, which the few draws do not explain yet. A scratch sweep of the corrector
alone (codes 0, 1, 16 and 31, delay loop code 43, tt, the draw of sample 1) with the kit's
mismatch switch set but its mismatch factor at zero read 385.7, 388.9, 440.9 and 498.3 ps, 8 to
11 ps below nominal, and the same deck without the switch reads the nominal figures. The kit's
varactor model draws its mismatch from the switch alone, without the factor, so that run carries
the mismatch of the varactors (and of any other model that ignores the factor) and none of the
transistors'. The unit varactors then account for roughly a third of the shift in that sample. The same sweep in sample 1 with the held bank drawn as 25 separate units
read 366.5, 369.4, 418.3 and 472.5 ps, so the held bank's single draw is not the cause.
