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

## Line bench over the twenty corners

The twenty line-bench runs in a scratch configuration of these corners were not made: the line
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
that the stage does not hold. The twenty line-bench runs have still not been made.
