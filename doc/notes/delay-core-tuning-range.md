# Delay core: tuning range and flatness over the PVT ends

The tuning DAC sets vtune from vcm down in 63 codes of about 3.75 mV, and each varactor sees
vref - vtune (see the note on replica-to-line matching). The delay loop must find its balance
between codes 12 and 52 at every corner and sample, and the four-stage flatness must stay under
1.5 dB with margin there. This note records the drawn line at the three CI corners and at the five
MOS corners at the ends of supply and temperature, where the first drawn line found no balance at
three points (D12) and read 2.21 dB at a hot fast one (D13).

## At the CI corners

Line bench on the drawn block of e429ebc, extracted, three mismatch samples a corner (held code,
flatness at that code):

| Corner | Sample 1 | Sample 2 | Sample 3 |
|---|---|---|---|
| tt_025C_1v80 | 27, 1.223 dB | 35 + 1/2, 0.791 dB | 30, 0.878 dB |
| ss_100C_1v71 | 17 (time-out, rail), 1.446 dB | 27 + 1/2, 1.077 dB | 22, 1.000 dB |
| ff_n40C_1v89 | 22 + 1/2, 0.927 dB | 34 + 1/2, 0.417 dB | 25, 0.720 dB |

Nominal, the same runs hold code 30 at tt (495.82 ps, 0.875 dB) and 21 + 1/2 at ss (499.10 ps,
1.128 dB), each with `held_code_errors` 0. The nominal run at ff had not finished when this was
written. The core bench on the same block reads the nominal flatness as 0.708, 0.993 and 0.596 dB at tt, ss
and ff, with the replica's quadrature 129, 119 and 95 mV below vcm. At ss the samples reach down
to code 17, where the loop's product is flat (see the note on a chop phase with no balance at ss).

## Core bench over the twenty corners

The core bench finds the replica's quadrature by AC runs alone, so it is a quick view of where the
lock falls and how flat the line is there. These runs used a copy of the extraction of 7b0b980
with the MOS capacitors and fixed MIMs set to the sizes of e429ebc, which the layout then drew
without other change. The code is the offset below vcm over 3.75 mV (the DAC's typical step), so
a negative code is a lock above vcm, outside the DAC, and a code above 63 one below its end.

| Corner | Code | Flatness (dB) | Gain at 50 MHz (dB) |
|---|---|---|---|
| tt_n40C_1v71 | 32.6 | 1.857 | -4.03 |
| tt_n40C_1v89 | 38.1 | 2.096 | -3.04 |
| tt_100C_1v71 | 23.0 | 1.355 | -1.57 |
| tt_100C_1v89 | 27.9 | 1.238 | -0.53 |
| ss_n40C_1v71 | 19.5 | 3.114 | -3.69 |
| ss_n40C_1v89 | no figure, the varactor model overflowed in an operating point | | |
| ss_100C_1v71 | 31.0 | 1.002 | -0.69 |
| ss_100C_1v89 | 42.5 | 1.519 | +0.25 |
| ff_n40C_1v71 | 21.7 | 0.505 | -5.43 |
| ff_n40C_1v89 | 25.2 | 0.602 | -4.61 |
| ff_100C_1v71 | 7.7 | 2.194 | -3.21 |
| ff_100C_1v89 | 10.3 | 2.385 | -2.05 |
| sf_n40C_1v71 | 50.5 | 4.482 | -9.32 |
| sf_n40C_1v89 | 63.0 | 3.680 | -5.71 |
| sf_100C_1v71 | 58.2 | 0.712 | -1.96 |
| sf_100C_1v89 | 62.8 | 0.755 | -0.78 |
| fs_n40C_1v71 | -0.9 | 1.061 | -3.74 |
| fs_n40C_1v89 | 5.0 | 1.689 | -2.86 |
| fs_100C_1v71 | -12.1 | 2.429 | -0.60 |
| fs_100C_1v89 | -7.3 | 2.268 | +0.18 |

## What sets the ends

The lock spreads by about 75 codes between sf and fs at the hot end. The kit moves the varactor's
C-V transition by 112 mV with the nmos corner (up at ss and sf, down at ff and fs), about 30 codes
each way, and nothing in vref or vcm follows it: both are a load's drop below vdd. The rest is the
stage's own speed at those corners, which we have not separated. The DAC's 236 mV cannot hold that. Ways to take it out are a vref that carries an nmos
threshold term, so that vref - vtune follows the varactor's transition, or a DAC span that follows
the varactor's slope, which the pending list already names for the tuning range.

The flatness fails at both temperature ends for two reasons. At -40 C the level-restoring follower
lifts the pair's gate close to vdd, so its pmos source leaves saturation at 1.71 V and the stage's
low-frequency gain falls (-9.3 dB over four stages at sf_n40C_1v71, -18.9 dB before the followers
and sources were doubled) while the high-frequency side stays, so the gain rises toward 1 GHz. At
100 C on the fast nmos corners the negative capacitance weakens and the gain droops toward 1 GHz
(ff_100C_1v71 falls from -3.21 dB at 50 MHz to -5.07 dB at 930 MHz). The first needs a level shift
with less temperature coefficient than two stacked Vgs (for example a resistor level shift carrying
the follower's current), the second a negative capacitance whose pair current rises with
temperature.

## Line bench over the twenty corners, eight varactor fingers a side

On the eight-finger block the twenty line-bench runs in a scratch configuration of these corners were not made: the line
bench's runs at the CI corners took 580 to 1090 CPU s each on this block, because every delay loop
plant failed under KLU and ran again on the default solver (see the note on the plant's transients
under KLU), and the twenty did not fit in the time left. The core bench figures above are the only
record of the ends on the drawn line.


## Core bench over the twenty corners, four varactor fingers a side

The same twenty corners on the extraction of the four-finger block (commit 3b377cc's drawing), in a
scratch configuration of these corners that is not committed (`signoff sim` of the core bench, one
run a corner; resistors and capacitors high at ss, low at ff, typical at tt, sf and fs). Code as
above, from the replica's quadrature below vcm over 3.75 mV:

| Corner | Code | Flatness (dB) | Gain at 50 MHz (dB) |
|---|---|---|---|
| tt_n40C_1v71 | 36.4 | 1.596 | -4.03 |
| tt_n40C_1v89 | 41.5 | 1.798 | -3.04 |
| tt_100C_1v71 | 26.9 | 1.760 | -1.57 |
| tt_100C_1v89 | 31.3 | 1.677 | -0.54 |
| ss_n40C_1v71 | 34.9 | 3.002 | -3.69 |
| ss_n40C_1v89 | no figure, the varactor model overflowed in an operating point | | |
| ss_100C_1v71 | 38.9 | 1.120 | -0.69 |
| ss_100C_1v89 | 47.8 | 1.172 | +0.24 |
| ff_n40C_1v71 | 24.7 | 0.367 | -5.43 |
| ff_n40C_1v89 | 28.2 | 0.370 | -4.61 |
| ff_100C_1v71 | 10.8 | 2.672 | -3.22 |
| ff_100C_1v89 | 13.5 | 2.908 | -2.06 |
| sf_n40C_1v71 | 55.7 | 4.235 | -9.33 |
| sf_n40C_1v89 | 66.7 | 3.397 | -5.71 |
| sf_100C_1v71 | 61.8 | 0.934 | -1.96 |
| sf_100C_1v89 | 66.0 | 1.031 | -0.78 |
| fs_n40C_1v71 | 3.2 | 0.812 | -3.74 |
| fs_n40C_1v89 | 8.5 | 1.387 | -2.86 |
| fs_100C_1v71 | -7.8 | 3.002 | -0.60 |
| fs_100C_1v89 | -3.6 | 2.853 | +0.18 |

The lock moves 3 to 8 codes up against the eight-finger block, because the four fingers have 4 fF
less at the bottom of their range, and it spreads as before, 74.5 codes between sf_n40C_1v89 and
fs_100C_1v71: nine corners lie outside codes 12 to 52 and four outside the DAC (three before).
The flatness is above 1.5 dB at eleven corners: at the hot fast ones (2.67 to 3.00 dB, against
2.19 to 2.43), at the cold ss and sf ones (3.00 to 4.24 dB), and at all four tt ends (1.60 to 1.80
dB, against two of them before). At the three CI corners the line bench on this block reads
0.613, 0.975 and 0.398 dB (CI rehearsal of 0e7aea4), so it is the ends of supply and temperature
that the stage does not hold. The line-bench runs at the same twenty corners follow.

## Line bench over the twenty corners, four varactor fingers a side

The line bench on the four-finger extraction of d7ef001, one nominal run a corner, in a scratch
configuration of these twenty corners that is not committed (`signoff sim ... line --samples 0
-j 1`, seven runs at a time on this machine; resistors and capacitors as for the core bench). Each
run trains the delay loop with the RTL on its plant, checks the held code on the transistor loop
and runs the main line at the held code (extracted delay core, the other blocks as schematics with
estimated wire loads). Held code in half steps; flatness from 50 MHz to 1 GHz at that code:

| Corner | Held code | Two-stage delay (ps) | Flatness (dB) | Gain at 50 MHz (dB) | Replica to line (ps) | Wrong signs | Held-code errors | Settling (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v71 | 32.5 | 491.35 | 1.803 | -4.04 | 5.37 | 0 | 0 | 140.9 | 1271 |
| tt_n40C_1v89 | 38.5 | 497.00 | 1.927 | -3.05 | 5.21 | 0 | 0 | 154.8 | 1319 |
| tt_100C_1v71 | 21.5 | 496.91 | 1.438 | -1.58 | 5.83 | 0 | 0 | 156.8 | 1305 |
| tt_100C_1v89 | 26 | 499.89 | 1.420 | -0.54 | 5.62 | 0 | 0 | 167.7 | 1417 |
| ss_n40C_1v71 | 26 | 494.40 | 3.096 | -3.69 | 6.68 | 0 | 1 | 83.3 | 1107 |
| ss_n40C_1v89 | 41.5 | 494.37 | 3.805 | -2.28 | 6.38 | 0 | 0 | 138.8 | 1231 |
| ss_100C_1v71 | 28.5 | 498.47 | 0.975 | -0.71 | 6.83 | 0 | 0 | 132.9 | 1209 |
| ss_100C_1v89 | 36 | 497.26 | 1.452 | +0.24 | 6.61 | 0 | 0 | 159.7 | 1439 |
| ff_n40C_1v71 | 27 | 503.52 | 0.356 | -5.43 | 4.22 | 0 | 0 | 134.3 | 1342 |
| ff_n40C_1v89 | 30 | 501.89 | 0.398 | -4.61 | 4.14 | 0 | 0 | 138.6 | 1392 |
| ff_100C_1v71 | 9 | 501.68 | 2.508 | -3.23 | 5.00 | 0 | 0 | 137.6 | 1418 |
| ff_100C_1v89 | 12.5 | 506.16 | 2.843 | -2.06 | 4.84 | 0 | 0 | 145.4 | 1300 |
| sf_n40C_1v71 | 58 | 520.45 | 3.990 | -9.32 | 5.50 | 2 | 0 | 127.5 | 1221 |
| sf_n40C_1v89 | 61.5 | 495.80 | 3.528 | -5.71 | 5.35 | 1 | 0 | 151.7 | 1337 |
| sf_100C_1v71 | 54.5 | 499.00 | 0.800 | -1.97 | 5.83 | 0 | 0 | 161.1 | 1252 |
| sf_100C_1v89 | 58.5 | 501.89 | 0.916 | -0.79 | 5.57 | 0 | 0 | 173.1 | 1314 |
| fs_n40C_1v71 | no balance | | | | | | | | 297 |
| fs_n40C_1v89 | 5.5 | 492.58 | 1.608 | -2.87 | 5.18 | 0 | 0 | 150.7 | 1283 |
| fs_100C_1v71 | no balance | | | | | | | | 295 |
| fs_100C_1v89 | no balance | | | | | | | | 315 |

At fs_n40C_1v71, fs_100C_1v71 and fs_100C_1v89 the chopped delay-loop signal does not cross zero
between codes 0 and 63: the replica's phase puts the balance at the DAC's low end (the plant pinned
codes 0 and 4, or 0 and 8), where the core bench had put the lock at codes 3.2, -7.8 and -3.6, and
the bench stops before training. The loop cannot lock there. Of the seventeen corners that
trained (every one ready, 13.24 to 14.04 us), the held code lies outside 12 to 52 at six: 9 at
ff_100C_1v71, 5.5 at fs_n40C_1v89, and 54.5 to 61.5 at all four sf ends. So nine of the twenty
points fail the tuning range, as the core bench had counted, and the spread runs from below code
0 at the hot fs corners to 61.5 at sf_n40C_1v89. The line bench's held code sits 3 to 12 codes
below the core bench's quadrature at the tt and ss ends (32.5 against 36.4 at tt_n40C_1v71, 36
against 47.8 at ss_100C_1v89); the core bench's AC view does not model the multiplier's and
comparator's offsets, and the difference was not separated further.

Where the loop locks, the two-stage delay is 491.35 to 520.45 ps (the row's 470 to 530 ps holds at
every one of the seventeen) and the replica-to-line difference 4.14 to 6.83 ps. The flatness is
above 1.5 dB at nine of the seventeen: both tt ends at -40 C (1.80 and 1.93 dB), both ss ends at
-40 C (3.10 and 3.81 dB), both ff ends at 100 C (2.51 and 2.84 dB), both sf ends at -40 C (3.99
and 3.53 dB) and fs_n40C_1v89 (1.61 dB); it is 1.42 to 1.45 dB at tt_100C and ss_100C_1v89, with
little margin. The pattern is the core bench's, whose runs traced it to two causes (above): at
-40 C the low-frequency gain falls (-9.32 dB at sf_n40C_1v71 here) as the follower's source leaves
saturation, and at 100 C on the fast nmos corners the gain droops toward 1 GHz; these line-bench
runs did not probe the operating points.

At ss_n40C_1v71 the held-code check reads 1 (one chop phase's decisions one code either side of
its own average agree), and the settling time there is 83.3 ns against 127.5 to 173.1 ns
elsewhere; the two sf ends at -40 C count 2 and 1 wrong decision signs in the characterisation.
Neither was looked into further. The settling time constant exceeds the logic's 152 ns wait at six
corners (154.8 to 173.1 ns), so there the logic strobes before one time constant has passed; the
model's plant carries the same time constant and trained ready at each of them.

The twenty runs took 23,276 CPU s in all (one ngspice thread a run, seven at a time).

