# Duty corrector under device mismatch

With mismatch the duty bench stops after the duty loop's characterisation in samples 1 to 3 at
tt, because the corrector gives the 45 % clock too little high time for code 31 to balance it.
The same seeds at ss did the same. This note traces where the corrector's mismatch comes from,
why those samples all moved the same way, and what the attempts to shrink it gave.

## How it was measured

The scratch runs use the duty bench's own corrector sweep (`corrector_sweep` in
`benches/duty_loop.py`) at tt with the delay loop at code 43 (the nominal bench holds 42 + 1/2,
and the samples 43), codes 0, 15, 16 and 31, each from its own operating point, on the schematic
with estimated wire loads. The deck keeps the bench's
netlist order, so seed N draws what the bench's sample N draws. Seed 1 gave 364.15, 415.92 and
470.17 ps at codes 0, 16 and 31, the bench's sample 1 figures to the hundredth.

To attribute the shift, the seven kit devices of the sweep deck (nfet_01v8, nfet_01v8_lvt,
pfet_01v8, pfet_01v8_lvt, res_high_po, cap_mim_m3_1 and cap_var_lvt) and, for the pad runs, the
line's nfet_03v3_nvt followers were copied under new names in which every draw is multiplied by a switch of its own, one
for each device class and region of the netlist.
Setting a switch to 0 or -1 removes or flips that draw without moving the draws of the other
devices (checked on a deck of 40 resistors and 40 transistors). A sweep takes 35 to 75 CPU s.

The figures below are high-time shifts against the same deck without mismatch, which gives 393.88,
452.43 and 508.83 ps at codes 0, 16 and 31 and a range of 114.95 ps.

## The kit's draws

A deck of 60 copies of each device at one bias (sample 1, with 60 nominal copies beside it) gave
these spreads of current or capacitance. Every mean lies within two standard errors of zero, so
the models themselves do not move one way.

| Device | Size (um) | Spread (1 sigma) | Mean shift |
|---|---|---|---|
| res_high_po | 3 x 4.5 | 0.76 % | +0.06 % |
| nfet_01v8, diode at 0.9 V | 1.68 / 0.15 | 9.4 % | +0.9 % |
| nfet_01v8_lvt, diode at 0.6 V | 4 / 0.15 | 16 % | +1.7 % |
| pfet_01v8, diode at 0.9 V | 4.536 / 0.15 | 5.0 % | +0.03 % |
| cap_mim_m3_1 | 0.853 x 0.853 | 0.42 % | -0.01 % |
| cap_var_lvt at 0.5 V | 2.25 x 0.5 | 12 % | +1.0 % |

The draws of different seeds are independent. Over 800 copies of one transistor the correlation
between any two of seeds 1 to 5 stays within 0.03. One corrector unit (`dcc_unit`, switched on,
1.4 V on its ramp side and 1.2 V on vtune) varies by 5.5 % in capacitance, and 25 of them in
parallel by 1.15 %, so the units of a bank draw independently, also inside nested subcircuits.

## Why samples 1 to 3 moved the same way

They did by chance. Eight seeds of the present corrector gave:

| Seed | code 0 (ps) | code 16 (ps) | code 31 (ps) | range (ps) |
|---|---|---|---|---|
| 1 | -29.7 | -36.5 | -38.7 | 106.02 |
| 2 | -25.7 | -33.3 | -39.0 | 101.61 |
| 3 | -13.9 | -23.1 | -29.2 | 99.67 |
| 4 | -12.1 | -22.7 | -28.2 | 98.80 |
| 5 | +16.8 | +16.1 | +17.8 | 115.93 |
| 6 | +13.1 | +21.3 | +31.6 | 133.39 |
| 7 | -27.2 | -31.3 | -31.4 | 110.69 |
| 8 | -8.8 | -21.1 | -28.3 | 95.44 |

Seeds 5 and 6 move the other way. At code 16 the spread is 22 ps (1 sigma) about a mean of
-16 ps, and the mean is two standard errors from zero, so eight seeds neither show nor exclude a
small systematic part. The ss samples use the same seeds and so the same draws, which is why
they repeated the tt samples. The shift is linear in the draw. With every draw in the corrector
flipped in sign, seed 1 moved by +30.4, +34.7 and +34.2 ps at codes 0, 16 and 31 instead of
-33.2, -37.7 and -37.8 ps, so the part that keeps its sign is about -1.5 ps. Flipping one class
alone gave +15.2 instead of -16.2 ps (nfet_01v8), +11.1 instead of -11.5 ps (varactors) and +9.4
instead of -9.5 ps (nfet_01v8_lvt) at code 16.

## Where the shift comes from

With mismatch in the corrector alone, seed 1 shifted by -33.2, -37.7 and -37.8 ps at codes 0,
16 and 31, and with mismatch everywhere but the corrector by +3.1, +0.6 and -1.4 ps. So the bias
block, the tuning DAC, the clock buffer and the sense hardly matter here. Inside the corrector
(seed 1, code 16):

| Part | Shift (ps) | Part | Shift (ps) |
|---|---|---|---|
| rising-edge converter | -15.4 | falling-edge converter | -6.0 |
| held bank of 25 units | -7.4 | falling-edge units | -3.8 |
| rising-edge ramp cell | -5.2 | falling-edge ramp cell | +0.2 |
| decode, clock path and latch | +0.3 | bias diode and filters | +0.1 |

By device class the same run read -16.2 ps for nfet_01v8, -11.5 ps for the varactors, -9.5 ps
for nfet_01v8_lvt, -1.8 ps for res_high_po and +1.3, +0.5 and +0.3 ps for pfet_01v8,
pfet_01v8_lvt and the MIM capacitors. In the rising-edge converter it was -7.5 ps from its lvt
pairs, -6.9 ps from its nfet_01v8 tails, -2.0 ps from its resistors and +1.2 ps from its lvt
mirror.

The rising-edge parts weigh most because every error of a cell shows up as a share of its time
constant. A converter offset of Vos moves the crossing by Vos over the ramp's slope there, which
is the 187 mV between the crossing level and the ramp's end over the time constant. The held
bank gives the rising-edge cell the time constant that the falling-edge cell has at code 25, so
both cells carry the full weight at the codes where the 45 % clock balances. By our estimate, for a
given swing the crossing level is within 4 % of the level that gives the least timing error per step, so only a
larger swing, less offset or a smaller time constant can shrink it.

Two parts of the netlist drew more mismatch than the devices they stand for. An instance with
`m` and without `mult` gets one draw for all its copies, because the kit divides the draw by the
square root of `w*l*mult` and leaves `m` out. The cell's tail (`m=12`), replica tail (`m=3`) and
the converter tails (`m=2` and `m=4`) therefore drew as single devices, and the held bank, one
instance of `dcc_unit` with `units=25`, drew as one unit scaled by 25.

## Attempts

Each attempt was first run as the scratch sweep over seeds 1 to 8 (1 to 3 for 7b and 8). The
figures are the nominal sweep and the spread of the code 16 and code 31 shifts, as the root mean
square over the seeds. An attempt that adds or changes devices also changes which draw lands on
which device, so the seeds of two attempts are not the same samples.

| Attempt | Change | nominal range (ps) | nominal step 15 to 16 (ps) | code 16 rms (ps) | code 31 rms (ps) | ranges under mismatch (ps) |
|---|---|---|---|---|---|---|
| present | none | 114.95 | 3.87 | 26.5 | 31.2 | 95.4 to 133.4 |
| 7m | `mult` beside every `m`, held bank as 25 instances | 114.95 | 3.87 | 19.8 | 23.8 | 97.3 to 125.1 |
| 7 | as 7m, converter first pair 8/0.3 and second pair 8/0.15 | 109.59 | 3.63 | 13.0 | 15.5 | 98.7 to 115.4 |
| 7b | as 7, first pair 16/0.45 and second pair 8/0.3 | 107.36 | 3.47 | 16.1 | 17.7 | 100.5 to 106.6 |
| 8 | as 7, both cells at twice the tail current, steering and replica scaled with it | 63.15 | 2.21 | 8.7 | 9.5 | 56.6 to 65.8 |
| 9 | as 7, both converter pairs nfet_01v8 instead of lvt | 110.62 | 3.63 | 8.7 | 9.8 | 104.7 to 114.0 |

Attempt 7m changes nothing at nominal, because `mult` only scales the draw. Attempt 7 halves the
spread, but the nominal range drops by 5 %. We estimate that the larger pairs add about 10 fF to
each ramp and did not separate that from the slower first stage as the cause. Attempt 7b gains
nothing more within three seeds, as the added input capacitance also raises the time constant
that every other error scales with. Attempt 8 halves the converter's weight, but the step falls to
2.2 ps, which we put down to the deeper ramp taking the unit varactors down their curve. Attempt 9
uses the kit's regular-threshold nfet, whose mismatch at these sizes is about 25 % below the
lvt device's in the first pair and 10 % below in the second. It gave the smallest spread, with
shifts of -11.4 to +19.7 ps at code 31 and a mean of +5 ps there, so with its draws the seeds
lean the other way. Its nominal range is 4 % below the present corrector's.

Attempts 7 and 9 were also run in the duty bench, nominal and samples 1 to 3 at tt
(`signoff sim -j 1 --samples 3 ... duty --corner tt_025C_1v80`) and nominal at ss and ff
(`--samples 0`), on the schematic with estimated wire loads. The ff run of attempt 9 was stopped
to free a core for the pad runs below. The
present corrector is beside them, with its samples from the same kind of run.

| Figure | present tt | 7 tt | 9 tt | present ss | 7 ss | 9 ss | present ff | 7 ff |
|---|---|---|---|---|---|---|---|---|
| ui_mismatch_ps | 8.15 | 9.37 | 9.55 | 0.72 | 0.29 | 0.21 | 42.45 | 45.00 |
| ui_mismatch_raw_ps | 57.47 | 56.01 | 56.67 | 25.46 | 24.52 | 24.75 | 114.72 | 113.17 |
| dcc_step_max_ps | 3.853 | 3.624 | 3.614 | 3.953 | 3.729 | 3.731 | 3.412 | 3.210 |
| dcc_range_ps | 114.65 | 109.31 | 110.32 | 118.39 | 112.82 | 113.23 | 102.61 | 98.29 |
| delay loop held code | 42 + 1/2 | 42 + 1/2 | 42 + 1/2 | 36 + 1/2 | 36 + 1/2 | 36 + 1/2 | 43 | 43 |
| duty loop held code | 26 + 1/2 | 26 + 1/2 | 26 + 1/2 | 27 + 1/2 | 28 + 1/2 | 28 + 1/2 | 23 + 1/2 | 23 + 1/2 |
| CPU of the bench | 244 s | 342 s | 357 s | 243 s | 389 s | 336 s | 301 s | 354 s |

The tt samples:

| Sample | present | attempt 7 | attempt 9 |
|---|---|---|---|
| 1 | stops after the characterisation | stops after the characterisation | held 25 + 1/2, ready, 44.52 ps (raw 3.08 ps), CPU 366 s |
| 2 | stops after the characterisation | held 30 + 1/2 on the duty rail flag, not ready, 37.93 ps (raw 90.20 ps), CPU 383 s | held 29 + 1/2, ready, 21.58 ps (raw 70.82 ps), CPU 246 s |
| 3 | stops after the characterisation | stops after the characterisation | held 24 + 1/2, ready, 22.24 ps (raw 66.20 ps), delay loop 44, CPU 306 s |

Both attempts are worse at nominal on the range at every corner run, so neither is taken into
`analog/dcc.spice`. Attempt 9 keeps the balance of all three samples inside the codes, and they
then fail at the pad for a reason outside the corrector.

## The pad after the loop has settled

The sense reads the CML clock, so the loop balances the clock and nothing behind it. In sample 1
of attempt 9 the loop held code 25 + 1/2, about two codes below the clock's crossing balance, and
the pad read 44.52 ps, while at the mid code, with the clock 77 ps out, it read only 3.08 ps.
A scratch run of the bench's pad deck at code 15 + 1/2 (seed 1, attempt 9, delay loop code 43) gave the even/odd
mismatch, signed as in the duty residual note:

| Mismatch in | CML clock (ps) | mux output (ps) | pad (ps) | CPU |
|---|---|---|---|---|
| nothing | -89.24 | -87.16 | -55.04 | 99 s |
| every block | -77.46 | -74.04 | -3.08 | 96 s |
| every block but the line, pre-drivers and driver | -77.46 | -74.04 | -59.41 | 77 s |
| the line, pre-drivers and driver alone | -89.24 | -87.16 | -4.28 | 69 s |

The line, pre-drivers and driver of that sample move the pad's even/odd mismatch by +51 ps on
their own (-55.04 to -4.28 ps) and by +56 ps with the rest of the sample (-59.41 to -3.08 ps),
while the clock and the mux output stay where they were, so the loop cannot see it. Offsets in
their differential stages move the rising and falling crossings of a 1010 pattern in opposite
directions. With mismatch in those blocks alone, samples 2 and 3 moved the pad by -8.9 and -24.8
ps from the nominal -55.04 ps (90 and 75 CPU s).

## Where it stands

No attempt holds the row, and the corrector is left as it was. Two things stand in the way, and
the second lies outside the corrector.

- At tt the 45 % clock balances near code 26.5, about 15 ps of high time below the duty rail. The
  present corrector's shift near code 31 spreads by 31 ps (rms over eight seeds), so most samples
  run out of codes. Attempt 9 brings that to 10 ps, and its three tt samples then train to ready
  (24 + 1/2 to 29 + 1/2), but at 4 % less range at tt and ss.
- Once the loop has settled, the line, pre-drivers and driver still add their own even/odd
  mismatch at the pad, +51, -9 and -25 ps in samples 1 to 3, which a sense on the CML clock
  cannot see.
  The row needs that part below 12 ps in every sample, or a sense that reads the pad's even/odd
  balance instead of the clock's.

For the corrector, the ways still open are a converter that cancels its own offset while its ramp
is held in reset, a ramp with a larger swing whose crossing still sits at the line's drain level
(which needs units sized for that swing), and a shorter held bank with the rest of the mid-code
delay in a path that still follows the locked stage. None of them was tried here.

The `mult` correction of attempt 7m describes the drawn devices better and changes nothing at
nominal, so it belongs in whichever design follows. On its own it leaves seed 1 at -31.7 ps at
code 31.

## With the pad read on both polarities

The duty bench now reads the pad at P0 on 1010 and 0101 in one run, starts the corrector's unit
wells at their settled means, and draws the varactors as arrays (`vm`). See the notes on the pad
polarities and on the corrector's wells. The figures below are from
`signoff sim signoff/lane.toml duty --corner tt_025C_1v80 --samples 3 -j 3` on commit cc13b1e,
schematic with estimated wire loads, with the corrector as it was before attempt 9 below. The
logic does not drive the offset bank yet, so every run holds the bank's reset code 4. The
even/odd mismatch is a magnitude and the pulse-width distortion is signed (one-bit minus
zero-bit length).

| Figure | nominal | sample 1 | sample 2 | sample 3 |
|---|---|---|---|---|
| corrector high time at code 16 (ps) | 459.04 | 445.44 | 424.29 | 427.29 |
| balance of the 45 % clock at bank 4 (code) | 25.83 | 31.27 | 36.51 | 36.00 |
| duty loop held code, bank | 25 + 1/2, 4 | 31, 4 | 31, 4 | 31, 4 |
| ready, flags | ready, none | not ready, dcc_timeout and dcc_rail | not ready, dcc_timeout and dcc_rail | not ready, dcc_timeout and dcc_rail |
| ui_mismatch_ps (P0, held code) | 4.20 | 3.27 | 73.70 | 42.58 |
| ui_mismatch_p2_ps (P2, held code) | 3.11 | 1.96 | 46.92 | 24.35 |
| pulse_width_distortion_ps (P0, held code) | +0.19 | -41.09 | +30.56 | -107.16 |
| distortion at the mid code (ps) | +0.78 | -44.48 | +19.59 | -79.66 |
| ui_mismatch_raw_ps (P0, mid code) | 94.10 | 114.16 | 178.04 | 152.00 |
| dcc_step_max_ps | 3.905 | 3.495 | 3.875 | 3.456 |
| dcc_range_ps | 116.65 | 109.50 | 106.60 | 102.36 |
| dcc_bank_step_codes | 0.994 | 1.087 | 1.162 | 1.020 |
| held_code_errors | 0 | 0 | 2 | 2 |
| polarity_errors | 0 | 1 | 0 | 0 |
| CPU of the bench | 790 s | 806 s | 663 s | 867 s |

The corrector's own shift at code 16 is -13.6, -34.8 and -31.8 ps, about what the eight seeds of
the first attempts gave, so drawing the varactors as arrays did not shrink it. In samples 2 and 3
the 45 % clock balances five codes beyond code 31. Each bank step moves the balance by about a
code, so even bank code 0, four steps down from the reset code, would leave it near code 32.
Sample 1 lies 0.27 code beyond the rail, which one bank step would bring back. Sample 1's
polarity error is the decision at code 31 in phase 0, where the comparator input was +1.0 mV and
the untrimmed comparator in the loop's deck decided 0 after 1.6 ns. The bench characterises with
the trim at zero, so an input of about a mV lies within the comparator's own offset.

The pulse-width distortion's budget is 100 ps at 3 sigma. The three samples read -41.09, +30.56
and -107.16 ps, a root mean square of 67 ps, so the budget is missed by about a factor of two.
This part comes from the line, the pre-drivers and the driver, which the duty loop cannot see, and
its cure is there: larger input pairs in the line and the pre-drivers, or an offset trim at each
tap's pre-driver. At the mid code sample 3 reads 27 ps less distortion than at the held code. We
have not found why, and the two runs differ only in the corrector's code.

## Attempt 9 with the new read

Attempt 9 (both converter pairs in nfet_01v8, 8/0.3 and 8/0.15) was run again on the new bench,
nominal at the three corners and samples 1 to 3 at tt (commit 045086b, same command and
schematic as above). Its devices differ from the present corrector's, so its samples are other
draws than the samples above.

| Figure | nominal tt | nominal ss | nominal ff | sample 1 | sample 2 | sample 3 |
|---|---|---|---|---|---|---|
| corrector high time at code 16 (ps) | 459.91 | 462.28 | 465.57 | 459.48 | 428.24 | 455.33 |
| balance at bank 4 (code) | 25.99 | | | 23.17 | 31.65 | 27.89 |
| duty loop held code, bank | 25 + 1/2, 4 | 26 + 1/2, 4 | 24 + 1/2, 4 | 23 + 1/2, 4 | 31, 4 (not ready) | 27 + 1/2, 4 |
| ui_mismatch_ps | 5.52 | 8.89 | 2.29 | 15.57 | 43.62 | 11.30 |
| ui_mismatch_p2_ps | 3.76 | 3.82 | 3.14 | 10.86 | 36.82 | 6.66 |
| pulse_width_distortion_ps | +0.24 | -0.26 | +1.68 | +1.80 | -11.35 | +73.87 |
| ui_mismatch_raw_ps | 91.78 | 50.02 | 126.24 | 81.55 | 161.45 | 113.11 |
| ui_mismatch_55_ps | 21.84 | | | | | |
| dcc_step_max_ps | 3.683 | 3.716 | 3.362 | 3.426 | 3.882 | 3.626 |
| dcc_range_ps | 112.00 | 113.04 | 100.99 | 107.13 | 107.10 | 111.17 |
| held_code_errors | 0 | 0 | 0 | 0 | 1 | 0 |
| CPU of the bench | 674 s | 656 s | 779 s | 540 s | 563 s | 597 s |

The corrector's shift at code 16 is +0.4, -31.7 and -4.6 ps, so two samples train to ready, but
sample 1 then reads 15.57 ps at the pad from 23 + 1/2, which the loop holds on the clock's
balance, and sample 2 still lies beyond code 31. The range falls by 4.7 ps at tt, 5.6 ps at ss and
3.8 ps at ff against the present corrector on the same bench, below the sign-off run's figures
of 114.64, 118.4 and 102.62 ps, and the largest step falls to 3.36 ps at ff. So attempt 9 is not
kept, and the corrector stays as it was.

## Where it stands now

The 12 ps row with mismatch is missed in samples 2 and 3 of the present corrector, because the
corrector's own shift (-35 and -32 ps at code 16) puts the 45 % clock's balance beyond the fine
range and beyond what the bank can take back. Even with the bank driven by the logic, a shift
of about 30 ps needs eight bank steps down where the bank has four below its reset code. A
sample whose loop does lock can still miss at the pad, as sample 1 of attempt 9 did, because
the line, pre-drivers and driver add their own even/odd mismatch, which the sense on the clock
cannot see, and their pulse-width distortion spreads far beyond its budget.

## With the mux's new s0 and the duty bench without ready

The CML mux's s0 now runs four units and the clock buffer's level shift is 277 ohm (note on the
duty row at ss), and the duty bench prints no trained figure for a training that ends without
ready. In CI of e7286ff (duty bench, three samples at tt_025C_1v80, schematic) sample 1 holds code
30 + 1/2 at bank 3 with the rail flag set and reads 4.27 ps, with a pulse-width distortion of
-40.67 ps. It also counts one duty loop decision of the wrong sign, which no row judges in a
sample. Samples 2 and 3 end at code 31 and bank 0 with a time-out, as before, and print no
`ui_mismatch_ps`, so the row fails on them.

## With the four-bit bank

The corrector now carries a four-bit offset bank of unit groups (duty offset bank note), whose
step is 5.4 to 7.5 fine steps in these runs, and the sequencer steps it whenever a search ends
within three codes of a rail. The figures are from
`signoff sim signoff/lane.toml duty --corner tt_025C_1v80 --samples 3 -j 3` on the tree of
commit f038fbd, schematic blocks with the extracted delay core. The samples draw other devices
than the samples above, because the corrector's netlist has changed.

| Figure | nominal | sample 1 | sample 2 | sample 3 |
|---|---|---|---|---|
| corrector high time at code 16, bank 4 (ps) | 449.58 | 458.21 | 414.92 | 458.52 |
| fine range centre against the input, bank 4 (ps) | -2.14 | +6.75 | -36.95 | +6.73 |
| duty loop held code, bank | 24 + 1/2, 3 | 22 + 1/2, 3 | 26 + 1/2, 2 | 27 + 1/2, 4 |
| ready, flags | ready, none | ready, none | ready, none | ready, none |
| ui_mismatch_ps (P0, held code) | 3.14 | 4.19 | 3.56 | 2.51 |
| ui_mismatch_p2_ps | 1.69 | 2.60 | 1.72 | 1.45 |
| pulse_width_distortion_ps | +1.29 | +41.04 | +65.68 | -10.09 |
| bank step, least and most (fine steps) | 5.63, 6.76 | 5.42, 6.06 | 6.08, 7.47 | 5.50, 6.95 |
| bank reach, longer and shorter high time (ps) | 81.26, 87.68 | 75.28, 77.19 | 91.10, 96.31 | 83.43, 92.82 |
| held_code_errors | 2 | 0 | 0 | 0 |
| cold training (us) | 14.40 | 14.72 | 15.87 | 13.24 |
| CPU of the bench | 1417 s | 1547 s | 1317 s | 1260 s |

All three samples now train to `ready` and read 2.51 to 4.19 ps, so the 12 ps row with mismatch
is met in these runs. Sample 2, whose corrector is 37 ps short at the mid code, needed two bank
steps, which the first bank could not give. The corrector's own shift still spreads as before,
and the bank's reach of 75 to 96 ps either side holds it in these three samples. The pulse-width
distortion of the line and pre-drivers is unchanged in kind and stays over its budget in two
samples (pending row of its own).

The nominal run's held-code check failed in both phases, one code below the held average
(+0.52 mV at 23 + 1/2, decided as above the balance). The unit wells of the rising ramp started
from their settled level at bank 4 whatever the bank, so at bank 3 the corrector drifted by about
4 ps over a run (497.46 ps at the start of the held pad run, 501.19 ps at its end, against 0.6 ps
at bank 4 in CI of 492e44b) and the loop deck, which strobes later than the sweep reads, balanced
about half a code below the plant. The bench now starts those wells from well runs at the bank's
two ends (commit 2f7efb7) and with the rising ramp's own coupling shares (commit 4eb099d), which
read 0.60 for a unit that is off and 0.17 for one that is on, against 0.51 and 0.15 on the
falling ramp. The nominal run again (`--samples 0`, tree of 4eb099d) then held 23 + 1/2 at bank
3 and read 0.93 ps, and the drift at bank 3 fell to 1.5 ps, but the held-code check still failed
in both phases (+0.80 mV at 22 + 1/2, balance near 22.7 by the two held points). The plant puts
the balance at bank 3 at 29.45 - 6.29 = 23.16, from the bank's mean shift over codes 0 to 8 in
the sweep, where the loop deck balances about 0.45 code lower, so one bank step moves the balance
on transistors by about 6.7 codes against 6.3 in the plant. With the first bank, one unit a code,
the same share of error was a few hundredths of a code. The samples were not run again on this
tree. The ways open are to read the bank's shift from runs as long as the loop deck's, or to
characterise the duty loop at the bank codes that training visits.

At ss and ff (`--corner ss_100C_1v71,ff_n40C_1v89 --samples 0 -j 2`, tree of 2f7efb7) both
trainings step the bank once, to 3, and the held-code check passes.

| Figure | ss_100C_1v71 | ff_n40C_1v89 |
|---|---|---|
| duty loop held code, bank | 26 + 1/2, 3 | 21 + 1/2, 3 |
| ui_mismatch_ps, ui_mismatch_p2_ps | 7.58, 4.53 | 0.06, 0.06 |
| fine range centre, span (ps) | +3.35, 96.39 | +5.96, 96.48 |
| bank step, least and most (fine steps) | 5.25, 5.81 | 6.02, 7.49 |
| bank reach, longer and shorter high time (ps) | 70.35, 69.56 | 76.63, 86.26 |
| held_code_errors | 0 | 0 |
| CPU of the bench | 1162 s | 1338 s |
