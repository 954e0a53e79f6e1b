# Delay loop: the plant from its equation

The training logic runs on a plant of the delay loop, the comparator input of each chop phase against the applied code. The loop benches used to read that curve on transistors at four codes, each code a transient of the whole loop from its own operating point, 304 ns in all (see the note on the delay loop's settling). The model, lane, line and duty benches each ran that deck at every corner and sample, so it cost four times 150 to 230 CPU s a corner. The plant is now built from the loop's equation with one AC sweep and two short transients, in one ngspice process.

## How the plant is built

The multiplier takes the reference on port a and the replica's output on port b, and for two sines its chopped output is the sine of their phase difference from quadrature, scaled by the ports' amplitudes. So each chop phase p reads

v_p(code) = v_path + g(code) (a_p sin phi(code) + b_p cos phi(code)),

where phi and g are the phase and gain of port b against port a at 500 MHz. They come from AC runs of the loop deck itself (the replica driven by the reference buffer and loaded by the multiplier, as in the lane) at codes 0, 9, 18, ..., 63, with the tuning DAC set to each code by `alter` on its code lines. The AC drive is a pair of current sources on the reference nets, which carry no current in a transient. The ratio of the two ports does not depend on how those nets are driven. Cubic splines through the eight codes give phi and g at every code. Against scratch AC runs at all 64 codes the splines are within 0.04 code of the phase at tt, ss and ff.

The AC phase sets the shape. The zero and the scale are moved by what a small-signal run leaves out (the multiplier's port skew, the reference's harmonics, the replica's large-signal phase), so two transients of the whole loop pin them. The pins are the codes where the AC phase reads -84 and -94 degrees, 5 degrees either side of -89 degrees, and at least 4 codes apart. Scratch AC runs at every code put the held codes of the four-code deck at tt, ss and ff 0.6 to 1.0 degree short of the ports' AC quadrature.

| Run | From its operating point | Then | Then |
|---|---|---|---|
| lower pin | phase 0, strobe at 38 ns | chop at 40 ns, phase 1, strobe at 70 ns | ends at 80 ns |
| upper pin | phase 1, strobe at 38 ns | chop at 40 ns, phase 0, strobe at 70 ns | step to the lower pin at 72 ns, read at 110 ns |

Each held value is extrapolated from three window means as before. The path offset v_path is the mean of the four values, and each phase's a_p and b_p are fitted through that phase's own two values, so a chop that swaps nothing, or a wiring that inverts one phase twice, stays in the curves that the logic trains on. The decisions at the four strobes give `polarity_errors`. The chop and code time constants are read as in the four-code deck (the chop's share left 30 ns after its edge, the code step's share 38 ns after it). The start from the operating point peaks 8 to 16 ns in near the balance, so the three windows from 14 ns that the four-code deck used read 73 ns at ss. Its time constant is now read from the input's distance to its held value at 24 and 34 ns, which gives 16.1, 20.5 and 15.4 ns at tt, ss and ff (16.0 ns on the four-code deck at tt).

In the line bench the plant's ngspice process stays open through the training, and the held-code points then run in it, on the plant's own devices and without a second load of the deck (the deck takes about 14 CPU s to load on the extracted line). The points keep their separate transients, because a chained point after a code step would need several code time constants. Each point's row in the log now gives the input at its strobe and its extrapolated final value, which shows how far it had settled.

## Plant against the transistor curve

The four-code deck is kept as `transistor_loop()`, and `compare_plant()` runs both at one corner and compares them (balances of each chop phase, and the plant's error at each point the four-code deck held). Nominal, extracted delay core:

| Corner | Pins | Plant: chopped, phase 0, phase 1 | Four-code curve: chopped, phase 0, phase 1 | Between the held-code points: phase 0, phase 1 | Plant's error at codes 4, 22, 32, 60 in phase 0 (mV) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 27, 40 | 33.15, 33.17, 33.13 | 33.06, 33.09, 33.03 | 32.98, 32.97 | -1.95, -0.23, +0.08, +0.08 |
| ss_100C_1v71 | 0, 33 | 19.90, 19.58, 20.21 | 19.08, 18.77, 19.38 | 19.77, 19.77 | -0.01, -0.04, -0.17, -2.05 |
| ff_n40C_1v89 | 21, 36 | 29.26, 29.42, 29.11 | 29.35, 29.20, 29.49 | 29.49, 29.61 | +0.99, -0.19, +0.72, +3.55 |

The plant's figures are those of the line runs below. The four-code curves are `transistor_loop()` runs on the same headers and cells, and the last balances are read between each phase's two held-code points on transistors (the extrapolated inputs in the line bench's log, one code either side of the held average). In phase 1 the plant's errors at codes 4 and 60 are +2.36 and -0.68 mV at tt, 0.00 and +1.83 mV at ss and -0.71 and -1.73 mV at ff.

At tt the plant and the four-code curve agree within a tenth of a code, and between codes 22 and 60 within 0.7 mV. The four-code curve's balance is a straight line between two characterised codes, which at ss lie 18 codes apart (22 and 4) on a curve that bends, and there the held-code points put both phases' balances at 19.77, 0.2 and 0.4 code from the plant's and 1.0 and 0.4 code from the four-code curve's. At ff the plant's path offset of +0.25 mV (see the last section) moves its phases apart, and phase 1 lies 0.5 code below the held-code points' balance.

## Line bench

`signoff sim signoff/lane.toml line --corner X`, nominal, extracted delay core. The runs before are those of the extracted line in the quadrature note (held codes 33.5, 19.0 and 29.5).

| Corner | Held code before | Held code now | held_code_errors before, now | polarity_errors | delay_two_stage_ps before, now | gain_flatness_db before, now |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 33.5 | 33.5 | 0, 0 | 0 | 496.80, 496.80 | 1.49, 1.490 |
| ss_100C_1v71 | 19.0 | 20.0 | 1, 0 | 0 | 498.42, 499.81 | 1.502, 1.489 |
| ff_n40C_1v89 | 29.5 | 29.5 | 0, 0 | 0 | 498.16, 498.16 | 1.258, 1.258 |

The "before" delays are those of the CI rehearsal of fb095c3 and the flatness that of the runs in the quadrature note. At tt and ff the held code is unchanged and this run repeats them to the last digit. The other figures now read -2.231, -0.615 and -4.616 dB of low-frequency gain, 518.45, 528.00 and 514.59 ps of replica delay, 3.77, 5.19 and 2.91 ps of replica-to-line mismatch and 389.62, 352.03 and 643.10 ps of pulse peak spacing. Training ended ready in 13.24 us at every corner with trim 0, and the logic waits 1.80, 2.33 and 2.24 settling times (84.4, 65.3 and 67.8 ns). Both phases held 33.5 at tt and 29.5 at ff, and 19.5 and 20.5 at ss, so at ss the bench ran four held-code transients and at tt and ff two.

At ss both phases now hold codes whose points lie either side of their balance, where the curve interpolated through codes 4, 22, 32 and 60 held 19.0 and left phase 0 just past a code from its balance. The points at ss read 0.417 and -0.106 mV in phase 0 and -0.159 and 0.387 mV in phase 1, with the plant within 0.11 mV of each.

## CPU

Every CPU figure here comes from a machine that ran other simulations beside these, where the same deck's CPU moved by up to a factor of two between runs (the plant took 161 to 274 CPU s at tt). So each "before" is set beside an "after" run under the same load, except the model benches, which ran at different times under similar loads. All runs are nominal, on the extracted delay core, and all but the first delay-loop pair and the first comparator pair with the sign-off's ngspice settings (`ngbehavior=hsa`). The loop deck gave the same waves at tt without them.

| Part, run | Before (CPU s) | After (CPU s) |
|---|---|---|
| delay loop, tt_025C_1v80, scratch runs side by side | 226.5 | 161.2 |
| delay loop, ss_100C_1v71, one after the other in one script | 412.4 | 274.9 |
| comparator, tt_025C_1v80, two pairs of scratch runs side by side | 17.6, 19.7 | 13.7, 14.4 |
| line bench at tt_025C_1v80, both benches side by side: whole bench | 1037 | 934 |
| of which delay loop (four-code deck, plant) | 412 | 270 |
| of which comparator | 38 | 26 |
| of which held-code points | 541 | 588 |
| of which main line | 40 | 45 |
| model bench at tt_025C_1v80 (before run directly, after through `signoff sim`, not side by side): `dll_loop_cpu_seconds` | 417.9 | 269.4 |
| `comparator_cpu_seconds` | 35.44 | 30.74 |
| `model_cpu_seconds` | 1373 | 1212 |

In the side-by-side line benches both held 33.5 with no held-code error and read 1.490 dB. The model benches ended ready in 13.56 and 13.47 us, and held delay code 33.0 and 33.5 and duty code 26.5 and 26.0 at bank 4.

In the plant's run at tt (`rusage all` of the scratch run above) the deck took 14.4 s to load, the eight AC points 6.4 s (their operating points) and the two transients 144.3 s for 192 ns, 6633 time points at 0.75 CPU s a nanosecond. So the transients set the plant's CPU, as the four-code deck's 304 ns set its, and the plant stays above the 60 CPU s aimed at. Getting there would take about 55 ns of transient in all for the four held values and the code step, which the multiplier filter (16 to 23 ns from the operating point and after a chop edge) and the replica's varactor bias (65 to 84 ns after a code step) do not allow.

The held-code points cost a little more than before, because the code step near the balance reads a slower settling time, which sets their hold. They are now the larger part of the line bench.

The plant reached its operating point and gave no wrong decision at two corners outside CI's three, in scratch runs with headers made like those of the design benches: sf_100C_1v71 (pins 0 and 37, balance 25.88) and fs_n40C_1v89 (pins 22 and 38, balance 30.62).

## A chop that swaps nothing

With `tests/faults/gilbert_chop_unconnected.patch` applied to a copy of the project, the model bench at tt_025C_1v80 read the lower pin at 7.654 and 7.483 mV and the upper pin at -9.387 and -9.233 mV in phases 0 and 1, so the plant's phase 0 balances at 33.15 and its phase 1 never does. Training did not end ready (flags `dll_timeout` and `dll_rail`, `training_us = 40` as the span watched), so `cold_training` fails. Only tt was run. The fault takes the chop's swap away at every corner, and each phase's curve is fitted through that phase's own pins, so the plant keeps the unswapped phase 1 wherever the pins lie.

## What the plant leaves out

- At ff the first phase of each pin, read 38 ns from its operating point, carries a slow part that the extrapolation misjudges by up to 0.8 mV (the upper pin's phase 1 peaks at 11.3 mV 80 ns in and sinks to 11.1 mV, where 40 ns reads 11.8 mV). It moves the path offset to +0.25 mV, and each phase's balance by 0.2 to 0.5 code, while the chopped balance stays within 0.3 code. Longer first holds do not cure it within 100 ns.
- The code time constant comes from a step of 13 to 33 codes near the balance, where the four-code deck stepped from 60 to 4. It reads 84.4, 65.3 and 67.8 ns at tt, ss and ff against 76.9 ns at tt before, so the held-code points are held a little longer.
- The DAC's own steps between the AC codes are not read. At tt they move the phase by up to 0.03 degree (0.04 code) against a straight phase at every code.
- Far from the balance the plant is a few mV off (2 mV at code 4 and 60 at tt), which the logic's search, reading only signs there, does not see.
