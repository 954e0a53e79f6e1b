# Multiplier: own offset against its signal (open)

The chop cancels the multiplier's own offset in the held code, but each chop phase tracks to the code where the chopped signal equals that offset. Those two phase codes must stay off the rails, and the signal must stay nearly straight between them. In the loop the chopped signal changes by only 0.11 to 0.19 mV a code near the balance, while the offset of the multiplier output has a sigma of several millivolts, so in most mismatch samples the phase codes reach 0 and 63.

## Where the offset comes from

The quad's threshold mismatch is the largest part. Each quad pair puts a DC current of its gm times its offset voltage on the outputs, and nothing multiplies it away, because the two quad pairs of a cell have independent offsets. The load resistors add about 2 mV. The signal is far smaller than the standing currents, because both ports carry only 80 to 125 mV peak differential and the quad's gm follows the square root of its tail current.

## Figures

Chopped signal s(code) and path offset at the comparator input, line bench, schematic. The first six rows ran with the first-cut delay stage and comparator, the last six with the delay stage that carries the negative-capacitance pair and the comparator with its preamplifier, before the multiplier's second section went from 20 to 10 kohm. With 10 kohm the nominal runs gave 497.6 ps (tt_025C_1v80), 491.4 ps (ss_100C_1v71) and 503.4 ps (ff_n40C_1v89), and the mismatch samples were not run again.

| Run | s(4) (mV) | s(32) (mV) | s(60) (mV) | path offset (mV) | Training | Held code | delay_two_stage_ps |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 4.53 | 0.58 | -4.42 | 0.0 | ready | 35.0 | 496.3 |
| ss_100C_1v71 | 1.49 | 0.10 | -3.03 | 0.0 | ready | 32.0 | 494.5 |
| ff_n40C_1v89 | 7.41 | 0.53 | -4.84 | 0.0 | ready | 35.0 | 503.5 |
| tt_025C_1v80, sample 1 | 4.25 | 0.62 | -4.20 | 0.2 | ready | 35.5 | 473.4 |
| tt_025C_1v80, sample 2 | 5.12 | 1.00 | -4.35 | -13.3 | rail and time-out | 31.5 | 469.7 |
| tt_025C_1v80, sample 3 | 4.00 | 0.73 | -3.37 | 4.2 | rail and time-out | 31.5 | 460.8 |
| tt_025C_1v80 | 5.66 | 2.05 | -3.20 | 0.1 | ready | 43.0 | 497.6 |
| ss_100C_1v71 | 1.69 | 0.59 | -2.29 | 0.0 | ready | 37.5 | 493.0 |
| ff_n40C_1v89 | 9.06 | 2.37 | -3.62 | 0.1 | ready | 43.0 | 503.4 |
| tt_025C_1v80, sample 1 | 5.24 | 2.05 | -2.73 | -5.0 | rail and time-out | 36.0 | 445.0 |
| tt_025C_1v80, sample 2 | 5.83 | 2.11 | -3.22 | 6.4 | rail and time-out | 31.5 | 431.4 |
| tt_025C_1v80, sample 3 | 4.80 | 1.83 | -2.42 | 14.9 | rail and time-out | 31.5 | 426.6 |

## Three attempts

The offset was read from the operating point of the multiplier alone with mismatch, eight seeds at typical, and the slope from its design bench (125 mVppd on port a and 80 mVppd on port b, as in the loop).

| Attempt | Offset sigma (mV) | Slope (mV/degree) | Offset in degrees, one sigma |
|---|---|---|---|
| as built: quad 8 um by 0.5 um, 200 fF coupling, 600 ohm bottom degeneration | 7.0 | 0.157 | 45 |
| quad 16 um by 1 um, 400 fF coupling | 4.4 | 0.116 | 38 |
| the same without bottom degeneration | 4.4 | 0.128 | 34 |

A larger quad halves its mismatch but loads the coupling, so the signal falls nearly as much. The ports would also carry three times the load, so neither change was taken. In the loop at typical the slope is 0.18 mV a code, so keeping both phase codes within ten codes of the balance at three sigma asks for an offset sigma near 0.6 mV, ten times below any of these.

## What would close it

The ratio of signal to offset grows with the product of the two port amplitudes at the gates, so the ports need three to four times the swing. A matched gain stage in front of each port's coupling would give that without loading the replica, and the quad would then need heavier degeneration to stay linear. Another way is to include the multiplier in the offset trim, by trimming the comparator on the multiplier output with the reference stopped, which needs a trim range near 20 mV. Both are changes to the plan and are not made here.
