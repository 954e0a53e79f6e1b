# CML mux: capture edge of the 1 Gb/s lanes

The CML mux captures both lanes from mux4to2 on the rising edge of `ckp`. Latches m0 and m1 are transparent while `ckp` is low and close on its rising edge. s0 passes m0 while `ckp` is high and holds it while `ckp` is low, when the selector sends d0. s1 and h1 take d1 on through one more half period, so that d1 is sent while `ckp` is high. d0 still carries the even bits and goes first.

## Where the capture edge sits in the data eye

The bench clocks are aligned, and no divider sits between them, so the capture edge's place in the 1 ns data eye is set by two insertion delays. The lanes change a fixed time after each clk500 edge (ckbuf, the mux4to2 select and its output inverter, then the mux's own input inverters). The CML clock follows clk1g through the corrector and `clk_cml`. Note that the corrector inverts the clock.

The first mux captured on the falling edge of `ckp`, and that edge lies close to where the lanes change. We measured it with `benches/blocks/cml_mux_handoff.py`, a deck of the serializer's front end (kit flip-flops fed from PWL sources with a PRBS7, both ckbuf instances, mux8to4, mux4to2), the corrector, `clk_cml`, the CML mux, the bias block and the tuning DAC, with the delay line as the mux's load and the duty sense on the clock. It runs 45 ns and counts the bits after 12 ns at the mux output. Schematic with estimated wire loads, nominal. The first four rows come from a scratch version of the same deck on KLU, which counted 64 bits. Setup and hold are taken at the mux's internal complementary lane (`d0_p - d0_n`, `d1_p - d1_n`) against the zero crossing of `ckp - ckn`.

| Corner, codes | Clock buffer | Capture edge | Capture edge after the ck500 crossing (ps) | Lane crossings against the capture edge (ps) | Setup / hold (ps) | Errors in 64 bits |
|---|---|---|---|---|---|---|
| tt_025C_1v80, dll 43, dcc 25 | first | falling | 140 to 145 | rising +36 to +52, falling +58 to +77 | 923 / 36 | 0 |
| tt_025C_1v80, dll 43, dcc 25 | mirrored edges | falling | 195 to 200 | rising -18 to -3, falling +7 to +26 | none | 13 |
| ss_100C_1v71, dll 37, dcc 29 + 1/2 | mirrored edges | rising | 873 to 875 | +368 to +406 | 594 / 368 | 0 |
| ff_n40C_1v89, dll 43, dcc 25 + 1/2 | mirrored edges | rising | 547 to 551 | -418 to -369 | 369 / 582 | 0 |
| tt_025C_1v80, dll 42, dcc 27 + 1/2 | mirrored edges | rising | 690 | -469 and +488 | 469 / 488 | 0 of 63 |

With the first buffer the mux worked on 36 ps of hold. The mirrored-edge buffer has one more gate in each path and delays the clock by another 55 ps, so the capture edge landed on the transitions. A lane that rose crossed just before the edge and was read right, while a lane that fell crossed just after it and was still read as a one. These are the 13 errors of the scratch deck and the 16 near-end errors of the sign-off lane at tt.

The rising edge lies half a clock period away, near the middle of the eye. In the table the lanes change 368 ps after it at ss and 369 ps before it at ff, so the margin is at least 368 ps on each side at every corner, with 469 / 488 ps at tt. The corrector moves the falling edge of `ckp`, not the rising one, so the duty code leaves the capture edge in place. `benches/blocks/cml_mux_handoff.py` at the ends of the code range read the same margins: 594 / 369 ps of setup and hold at ss with duty code 31 + 1/2, and 370 / 584 ps at ff with code 0, again with no error in 63 bits.

## Fix

All four latches and the selector swap `ckp` and `ckn`, and nothing else changes. The race between h1 closing and s1 opening is the same as before, now on the rising edge (see the note on the hold race), and the clock buffer's edges now mirror each other, so the latch sizes stay as they were.

## The whole lane

The lane bench (`signoff sim -j 1 --samples 0 signoff/lane.toml lane --corner ...`, schematic with estimated wire loads, nominal) trained the loops on the model and ran the transistor lane at the held codes with the mirrored-edge buffer and the rising-edge capture:

| Figure | tt_025C_1v80 | ss_100C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| held delay and duty codes | 42.5, 27.5 | 36.5, 28.5 | 43, 25.5 |
| bit errors | 0 of 127 | 0 of 127 | 0 of 127 |
| eye height (mV) | 143.3 | 156.7 | 131.1 |
| eye width (UI) | 0.8906 | 0.8594 | 0.9062 |
| model eye error (%) | 1.96 | 0.24 | 3.09 |
| latency (ns) | 14.62 | 14.92 | 14.40 |
| power (mW) | 125.9 | 116.9 | 132.8 |
| bench CPU (s), whole / transient | 1376 / 870 | 1824 / 1378 | 1426 / 894 |

At ss the transient's first time point failed under KLU and the deck reran on the default solver.

## The duty bench and the mux's start-up

The duty bench (`signoff sim -j 1 --samples 0 signoff/lane.toml duty --corner ...`, schematic with estimated wire loads, nominal) gave:

| Figure | tt_025C_1v80 | ss_100C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| delay loop held code | 42 + 1/2 | 36 + 1/2 | 43 |
| duty loop held code | 27 + 1/2 | 28 + 1/2 | 25 + 1/2 |
| polarity_errors | stopped, see below | 0 | 0 |
| dcc_step_max_ps | | 3.954 | 3.408 |
| dcc_range_ps | | 118.40 | 102.62 |
| ui_mismatch_raw_ps (mid code) | 34.82 in a longer pad run | 18.91 | 107.93 |
| ui_mismatch_ps (held code) | 4.05 in a longer pad run | 5.53 | 4.99 |
| CPU of the bench | | 291 s | 383 s |

At tt the bench stopped at the pad ("only 6 pad crossings between 2.50 and 6.50 ns, 7 needed"). Each pad run starts from an operating point with the clock still, `ckp` high. The capture latches m0 and m1 now hold there, so they sit at their metastable point and settle either way in the first ns. The corrector's first output edge comes at about 1.3 ns, and the mux then needs two and a half clock periods before both a0 and a1 carry the pattern, so its output is right from 2.4 ns at tt, half a period later than with the falling-edge capture. At the pad one wrong bit then lands at 3.0 ns, inside the bench's window of the last 8 UI before 6.5 ns. At ff the same bit falls at 2.75 ns, just outside it.

The same pad deck run to 7.5 ns and read over its last 8 UI gave 4.05 ps at the held code and 34.82 ps at the mid code. The wrong bit comes only from the still clock at the operating point. In the lane bench such bits go out ahead of the 24 skipped bits, so the pad window has to start later rather than the mux change. A pad stop of 7.5 ns in `benches/duty.py` does it, for about 6 CPU s a code.
