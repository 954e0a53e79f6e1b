# Multiplier: own offset against its signal

The chop cancels the multiplier's own offset in the held code, but each chop phase tracks to the code where the chopped signal equals that offset. Those two phase codes must stay off the rails, and the signal must stay nearly straight between them. With the first multiplier the chopped signal changed by only 0.11 to 0.19 mV a code near the balance, while the offset of the multiplier output had a sigma of several millivolts, so in most mismatch samples the phase codes reached 0 and 63 and the delay loop timed out.

## Where the offset comes from

The quad's threshold mismatch is the largest part. Each quad pair puts a DC current of its gm times its offset voltage on the outputs, and nothing multiplies it away, because the two quad pairs of a cell have independent offsets. The load resistors carry the whole standing current, so their mismatch adds the next largest part. The offset of the bottom pair does not reach the output, because the quad gates are coupled and carry no DC difference.

For a square-law quad the chopped signal against the quad's offset is about (m / 2) Vq / Vos, where m is the bottom pair's modulation of its tail current, Vq the peak differential signal on the quad gates and Vos the quad pair's offset voltage. Degeneration of the quad lowers signal and offset current alike only as far as it buys linear range, so it does not help. What helps is signal on both ports: in the first multiplier the ports carried 125 and 80 mVppd behind 200 fF couplings, which left about 50 and 32 mV peak at the gates and m near 0.2.

## The design

Each port now has a gain stage in front of its coupling, so the gates see about 265 mV peak differential from the reference and 130 mV from the replica (design bench, typical). From the sizes, the bottom pairs then swing their tails by roughly 40 to 80 %.

| Part | Size | Reason |
|---|---|---|
| port gain stage | lvt pair 16 um by 0.15 um, 0.8 mA tail, 1 kohm loads | gain near 6, its pole (near 1 GHz) set by the loads alone |
| bottom pair | 8 um by 0.5 um at 100 uA, 1.2 kohm between the split tails | linear at the reference's full swing |
| quad | 8 um by 1 um at 50 uA, common source, no degeneration | twice the first area |
| quad coupling | 400 fF | the larger quad gate |
| loads | 2.2 kohm, 5.7 um by 41.4 um | output common mode 1.37 V at typical (1.20 V at ss, 1.54 V at ff), wide for matching |

The two gain stages are the same circuit with the same loads, since the budget allows only 5 ps of port skew. Each stage's delay is set by its load resistor and the capacitance it drives, and both drive the same couplings and switches. Port a still passes the copy of the replica's tap follower ahead of its stage, so both followers drive one stage input.

The two stages draw 0.8 mA each, so the multiplier takes 1.6 mA (2.9 mW at typical) more than before. The reference port drives its quads into compression. That is harmless as long as the quad does not switch, because only the products of matching harmonics reach the filter output, and the gain stages' pole lowers the reference's third harmonic before the quad.

## Figures

Multiplier design bench (`benches/blocks/gilbert_tb.spice` drive, typical, schematic with estimated wire loads): slope 1.03 mV per degree against 0.155 before, zero error 0.92 ps. The offset at the comparator input from the operating point has an rms of 3.5 mV over ten mismatch draws, which is 3.4 degrees. With mismatch the zero moved by -1.1 and -0.1 ps in two draws, so the gain stages keep the port skew well inside its 5 ps.

| Attempt (design bench, typical) | Offset rms (mV) | Slope (mV/degree) | Offset in degrees, one sigma |
|---|---|---|---|
| first multiplier: quad 8 um by 0.5 um, 200 fF coupling, no gain stage | 7.0 | 0.157 | 45 |
| gain stages, quad 8 um by 1 um, 2.85 um wide loads, twelve draws | 3.7 | 1.06 | 3.5 |
| the same with a quad of 16 um by 2 um, ten draws | 2.6 | not run | |
| the same with a quad of 12 um by 1.5 um and 5.7 um wide loads, ten draws | 2.4 | 0.557 | 4.3 |
| gain stages, quad 8 um by 1 um, 5.7 um wide loads (built), ten draws | 3.5 | 1.03 | 3.4 |

A larger quad lowers its mismatch but loads the coupling, so the signal falls nearly as much, as it did without the gain stages.

In the line bench the loop now trains with every phase code near the balance. Chopped signal s(code) and path offset at the comparator input, line bench, schematic with estimated wire loads:

| Run | s(4) (mV) | s(32) (mV) | s(60) (mV) | path offset (mV) | Training | Held code | delay_two_stage_ps |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 41.2 | 15.0 | -23.1 | 0.3 | ready | 43.0 | 497.56 |
| tt_025C_1v80, sample 1 | 36.1 | 13.5 | -20.1 | 2.1 | ready | 43.0 | 474.18 |
| tt_025C_1v80, sample 2 | 44.7 | 16.5 | -24.3 | 2.3 | ready | 43.0 | 486.16 |
| tt_025C_1v80, sample 3 | 35.2 | 13.1 | -18.1 | 4.4 | ready | 43.5 | 478.36 |
| ss_100C_1v71 | 11.1 | 3.6 | -15.2 | 0.2 | ready | 37.5 | 493.03 |
| ss_100C_1v71, sample 1 | 9.4 | 2.8 | -13.9 | 2.1 | ready | 37.0 | 482.18 |
| ss_100C_1v71, sample 2 | 12.0 | 4.0 | -16.0 | 2.6 | ready | 37.5 | 487.99 |
| ss_100C_1v71, sample 3 | 10.7 | 3.9 | -12.5 | 5.4 | ready | 36.5 | 478.12 |
| ff_n40C_1v89 | 55.6 | 14.5 | -22.4 | 0.0 | ready | 42.5 | 501.85 |
| ff_n40C_1v89, sample 1 | 49.1 | 13.2 | -19.9 | 1.3 | ready | 43.0 | 484.53 |
| ff_n40C_1v89, sample 2 | 63.7 | 19.3 | -20.2 | 1.1 | ready | 45.5 | 499.38 |
| ff_n40C_1v89, sample 3 | 44.8 | 10.1 | -19.7 | 2.9 | ready | 41.5 | 479.68 |

Every sample is inside 470 to 530 ps, and no decision had the wrong sign. The path offset is at most 5.4 mV (ss sample 3), which is about nine codes at the slow corner's slope near the balance, so both phase codes stay well away from the rails. At typical every sample held within half a code of the nominal code, yet the line read 11 to 23 ps short, so that spread comes from the line's own mismatch against the replica, which the loop cannot see, and not from the multiplier. With the first multiplier, sample 1 at typical had also reached ready, at 35.5 against 35.0, and read 473.4 ps against 496.3 ps.

## Open: the duty bench moved

The duty bench reads the duty pair through the same select and comparator while the multiplier sits on the select's other input. At tt_025C_1v80 nominal (schematic with estimated wire loads, both runs with the 40 ns delay-loop holds) it gave these figures with the two multipliers:

| Multiplier | Duty loop phase 0 at codes 16, 31 (mV) | Phase 1 (mV) | Held dcc code | ui_mismatch_ps | ui_mismatch_raw_ps | duty polarity_errors |
|---|---|---|---|---|---|---|
| first | 41.06, -18.12 | -10.33, 11.63 | 24.5 | 18.63 | 72.54 | 1 |
| with gain stages | 18.91, -40.52 | -8.09, 14.03 | 21.0 | 34.86 | 70.87 | 0 |

The chopped duty signal moved by about 12 mV at both codes, although the duty pair's own path is unchanged. The multiplier output now sits 0.25 V higher on the select's open gates, and the duty loop's characterisation is known not to be settled at its strobe, so either could carry it. This was not run further.
