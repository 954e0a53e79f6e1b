# Duty plant: the balance after a bank step

The duty bench trains on its plant, and the plant moves the duty loop's curve by a shift in codes
for each bank code away from the reset code. With the four-bit bank that shift was one number,
the bank sweep's average step (21.69 ps at tt, 6.29 fine steps), for every bank code. A nominal
45 % clock trains one bank code down, to bank 3, so the held code came from the curve moved by
6.29 codes, and the held-code check on the transistor loop then failed in both chop phases at tt.

## Cause

The bank's steps are not equal. At fine code 16 the sweep's bank runs read 472.11, 452.13 and
429.56 ps at banks 3, 4 and 5 (tt), so the step from 3 to 4 is 19.98 ps, not 21.69 ps. The fine
step also shrinks toward code 31 (3.56 ps at code 0, 3.30 ps at code 30), and the balance at
bank 4 lies near code 29.5, so a shift in ps is more codes there than the average step gives.
The corrector's own high time shows which shift is right. At code 23 + 1/2 and bank 3 the pad
run read 497.33 ps, where the sweep with the average step gives 499.08 ps and the sweep with the
bank's own step from 3 to 4 gives 497.37 ps.

The held-code runs and the pad runs start their sense from the state that the plant's high time
puts it in, and a held-code run reads the comparator 3.4 ns in, while the sense's slowest pole
takes 17 to 32 ns. The average step started the sense 1.7 ps of high time too long, so the
readings one code below the held average came out at +0.80 mV instead of about +2.65 mV, and the
balance read from them (near 22.7) was as far off as the plant.

## Fix

The bench's plant now takes each bank code's own offset in high time from the bank sweep
(`bank_offset` in the duty loop bench), interpolated along the units on the rising ramp for
codes 1, 2 and 6, which the sweep does not run. Codes above 8 take code 8's offset. The shift in
codes comes from the corrector's curve at the plant's balance at bank 4: the balance at each
bank code is the code whose high time at bank 4 is that bank's offset away (`bank_shifts`).
`Loop` carries these shifts, one for each bank code. The pad and held-code runs start their
sense from the same high time. The model's plant sweep runs one bank step only and keeps its
average, and the parameter file refuses a loop with shifts for each bank code, because it does
not hold them.

At tt the shifts are -24.35, -18.33, -12.24 and -5.93 codes at banks 0 to 3 and +6.83, +13.40,
+19.98 and +27.21 codes at banks 5 to 8 (from the sweep of the tt run below), so the plant's
balance at bank 3 moved from 23.16 to 23.52. The extra CPU is a few ms of Python.

## Figures

Duty bench, `signoff sim signoff/lane.toml duty --corner X --samples 0 -j 1 --out build/sim/NAME`
(`duty_banks_tt`, `duty_banks_ss`), nominal, schematic blocks with the extracted delay core.
"Before" is the run on the tree of 4eb099d, where the plant took the average step.

| Figure | tt_025C_1v80 before | tt_025C_1v80 now | ss_100C_1v71 now |
|---|---|---|---|
| held duty code, bank | 23 + 1/2, 3 | 23 + 1/2, 3 | 25 + 1/2, 3 |
| held-code point below, phase 0 (mV, decision) | +0.802, 0 | +2.653, 1 | +1.039, 1 |
| held-code point above, phase 0 (mV, decision) | -6.533, 0 | -4.684, 0 | -6.174, 0 |
| balance between the two points | 22.72 | 23.22 | 24.79 |
| plant's shift at bank 3 (codes) | -6.29 | -5.93 | -5.71 |
| pad's corrector high time, measured and from the sweep (ps) | 497.33, 499.08 | 497.33, 497.37 | 503.81, 503.88 |
| held_code_errors | 2 | 0 | 0 |
| ui_mismatch_ps | 0.93 | 0.89 | 6.52 |
| CPU (s) | 1419 | 1567 | 1509 |

Phase 1 reads the same inputs with the opposite sign at every point. At ss the run on the tree
of 2f7efb7 held 26 + 1/2 at bank 3 and read 0 errors, but that tree's rising-ramp wells started
otherwise, so it is not a before column. The ff run (`build/sim/duty_banks_ff`) trained to 27 + 1/2 at bank 4, where the shift does not act, and had not finished
when this note was written.

At tt the plant's balance now sits 0.30 code above the loop deck's at bank 3, as it did at bank 4
before the bank grew (0.23 to 0.32 code at the three corners, duty loop plant note). Each run now
had a second duty bench beside it on a machine at a load of about 6 on 8 cores, which is the
likely cause of the higher CPU, because the decks did not change.

In the run before, the comparator decided against the +0.80 mV and -0.80 mV readings in both
chop phases, 1.9 ns after the strobe. A fixed comparator offset cannot do that in both phases,
and the cause was not looked into, so we take a held-code point within about 1 mV of the balance
as a weak reading of its sign. The ss point below read +1.039 mV, which is that close.

## Every bank code swept

The bank sweep now runs every code from 0 to 8 at fine code 16, so the plant interpolates no bank
code. On the four-finger delay core at tt_025C_1v80 the measured shifts at banks 1, 2 and 6 are
-18.149, -12.04 and +13.5 codes, against -18.332, -12.237 and +13.412 from the interpolation, and
the three runs cost 26 CPU s more (corrector sweep 427 s against 401 s). The 55 % clock held the
same code, 4 + 1/2 at bank 5, and the same 14.19 ps, so the interpolation was not what the 55 %
residual comes from (note on the 55 % clock on the extracted line).
