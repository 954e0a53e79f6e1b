# Duty corrector: a step set by the locked delay stage

The corrector delays each edge of the 1 GHz clock in its own ramp cell. Each cell is a copy of the delay stage's load. A res_high_po unit of the stage load (624 ohm) hangs from a top node that three such units in parallel feed from vdd, and the ramp carries units of the stage's tuning capacitance. Each unit is the stage's fixed MIM, series MIM and varactor scaled to 5.7 % in area, with its well biased from `vtune` through 300 kohm as in the stage and its switch at the plate that the stage drives from its follower. While a cell is idle a pmos holds its ramp at vdd and the tail runs in a dummy side. At its edge the tail is steered into the ramp, which falls with the time constant of its units and the two resistors, and a converter fires when the ramp crosses a replica level half the tail drop below the top node. The crossing time is a share of that time constant that resistor and current ratios alone set, so one code step is a fixed fraction of one Rd copy times one Ct copy. The delay loop locks the stage's Rd times Ct before the duty loop runs, so the step follows the locked stage instead of the resistor and capacitor corners. The top node puts the crossing at the stage drains' level, so the unit varactors see the same bias as the line's.

The falling-edge cell holds the 31 unary units and the half unit, the rising-edge cell a fixed bank, and a latch takes the rising edge from one cell and the falling edge from the other. The higher the code, the later the falling edge, so the high time grows with the code. `vtune` comes from the tune_dac at the delay loop's held code, and `ibias` is the 100 uA from the bias block. The corrector draws 3.6 mA at tt.

## Attempts

The first cut (an RC ramp from a CMOS driver into 830 ohm and switched MIM units, read by an inverter) had a step of 2.6 to 2.9 ps at ff and 5.1 to 5.6 ps at ss.

The second attempt used a differential CML pair with a stage load copy on each side and the unit bank on both outputs, whose differential crossing comes exactly ln 2 time constants after the switch. At code 31 the time constant reaches about 200 ps, and a 450 ps half period leaves about 10 % of the previous edge in the cell, which we estimated would halve the step at the top codes. Its converter also took 350 ps, so at tt the falling edge arrived after the next rising edge above code 1 (918 ps of high time at code 0). We dropped it for a cell that is reset before every edge.

The third attempt reset the ramp to the top node. The top node then carried the whole ramp capacitance through the reset switch and recovered through its own resistor, so its start depended on the code. At tt with the first-cut line's lock (vtune 1.244 V) and a 50 % clock the steps fell from 3.73 ps at code 0 to 1.9 ps at code 30. Resetting the ramp to vdd removed that (attempt four).

The fourth attempt measured from each edge of ck to about 250 ps after the opposite edge. The table is from `benches/blocks/dcc_tb.spice` as each code's own operating point, with the 45 % clock, the CML mux and the duty sense on the clock buffer, and vtune from the tune_dac at the line's 500 ps code (40.5 at tt, 42 at ss, 34.5 at ff).

| Corner | step 0 to 1 (ps) | step 15 to 16 (ps) | step 30 to 31 (ps) | range 0 to 31 (ps) | mid code against the input (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 3.75 | 3.73 | 3.44 | 113.3 | -0.5 |
| ss_100C_1v71 | 3.73 | 3.48 | 3.10 | 107.3 | +4.5 |
| ff_n40C_1v89 | 3.46 | 3.27 | 3.15 | 104.5 | +1.5 |

Over the corners the step at low codes stays within 3.46 to 3.75 ps, against 2.6 to 5.6 ps for the first cut, so the ratio holds. The step shrinks toward code 31 by 8 to 17 %, most at ss. With a 45 % clock the window that measured the falling edge left about 150 ps to reset the ramp, which we estimate at about three time constants of the reset switch at code 31, so the ramp would start a little below vdd at the high codes.

The fifth attempt shortened the measuring window to about 100 ps past the opposite edge, which leaves about 350 ps to reset, and generated the two cells' start edges through matched true and complement paths. The matched start paths moved the mid code by 30 ps, which the held bank takes back with 26 units (its half unit off). Same bench and codes as above:

| Corner | step 0 to 1 (ps) | step 15 to 16 (ps) | step 30 to 31 (ps) | range 0 to 31 (ps) | mid code against the input (ps) | half step (share of a step) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 3.70 | 3.75 | 3.53 | 115.0 | -2.4 | 0.37 |
| ss_100C_1v71 | 3.96 | 3.85 | 3.54 | 118.2 | +1.5 | 0.40 |
| ff_n40C_1v89 | 3.45 | 3.29 | 3.30 | 104.0 | +4.4 | 0.34 |

## The sign-off run's simulator mode

signoff starts ngspice with `set ngbehavior=hsa` in its `.spiceinit`, and the design benches above ran without it. The same deck of the fifth attempt gave 389.5 ps of high time at code 0 at tt in plain ngspice and 353.4 ps inside `signoff sim`, and the duty bench read steps of 4.36, 4.96 and 4.64 ps there (range 149.5 ps, mid code -21 ps). We did not find which device model reads differently in that mode. The design runs since then use a `.spiceinit` with signoff's lines.

The sixth attempt scaled the unit for that mode (5.7 % of the stage's tuning capacitance in area, 0.45 of a varactor finger) and gave the half unit 0.56 of a unit's area. Same bench and codes as above, with signoff's `.spiceinit`, the held bank at 27 units:

| Corner | step 0 to 1 (ps) | step 15 to 16 (ps) | step 30 to 31 (ps) | range 0 to 31 (ps) | mid code against the input (ps) | half step (share of a step) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 3.19 | 3.77 | 3.63 | 113.1 | -13.6 | 0.47 |
| ss_100C_1v71 | 3.61 | 4.11 | 3.84 | 123.2 | -15.8 | 0.50 |
| ff_n40C_1v89 | 2.75 | 3.33 | 3.24 | 99.4 | -3.0 | 0.50 |

One held unit moves the mid code by 7.4 ps at tt, so the held bank is now 25 units, which should put tt and ss within about 1 ps and ff near +11 ps. Only the duty bench at tt has been run with 25 units.

## Where it stands

The step limits and the 2 ps centring are still missed after these attempts, and they stay pending with the figures of the sixth attempt. In signoff's mode the step runs from 2.75 ps (ff, code 0 to 1) to 4.11 ps (ss, code 15 to 16), against 2.6 to 5.6 ps for the first cut, and the range from 99 ps (ff) to 123 ps (ss). The ratio takes out most of the resistor and capacitor corners, and these parts of the spread are not set by it and are not tuned out yet:

- The crossing level follows the bias block's plain 100 uA times the copy's resistor, while the line's drains follow its constant-gm current, so the unit varactors sit up to a few tens of mV away from the line's bias at ss and ff.
- The converter's threshold error delays the crossing in proportion to the cell's time constant.
- The fixed capacitance on the ramp (reset switch, steering drain, converter input, wire) does not scale with the units.

The first step (code 0 to 1) is 15 % below the middle ones at every corner, and the step shrinks by 4 to 7 % from the middle to code 31, for reasons not found yet. The mid code is set by the gate delays of the two edge paths and the held bank, which follow the process corner differently from the ramp, so it moves by about 12 ps between ss and ff.

## Stepping codes inside one run

With the code stepped every 2 ns inside one transient, the steps read 7.5 ps at code 0 falling to 3.4 ps at code 26 at tt, against 3.75 to 3.44 ps with each code from its own operating point. The units' wells (300 kohm against tens of fF) and the filtered mirror gates settle over tens of ns after a code change. The logic waits 100 ns after every code change, so the benches run each code from its own operating point.

## Simulation

A unit bank given as one instance of a subcircuit without parameters ignored `m`, and the held bank was then one unit. The unit subcircuit therefore takes a `units` parameter and passes it as `m` to each kit device.

## Figures in the duty bench with the present clock path

The corrector is unchanged since the sixth attempt with 25 held units. The duty bench's sweep
(`signoff sim -j 1 --samples 0 signoff/lane.toml duty --corner ...`, schematic with estimated wire
loads, nominal, each code from its own operating point, the delay loop's own held code) read the
high time at the corrector output from the 45 % clock. The mid code is taken halfway between codes
15 and 16, against the 450 ps input.

| Corner | delay loop code | step 0 to 1 (ps) | step 15 to 16 (ps) | step 30 to 31 (ps) | range 0 to 31 (ps) | mid code against the input (ps) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 43 | 3.25 | 3.88 | 3.67 | 114.94 | +0.5 |
| ss_100C_1v71 | 37 + 1/2 | 3.48 | 3.96 | 3.73 | 119.30 | +0.5 |
| ff_n40C_1v89 | 43 | 3.03 | 3.41 | 3.26 | 102.62 | +8.6 |

The step window and the centring are still missed at ff, and the first step is still the smallest
at every corner.

## With the four-bit bank

The falling ramp now carries 23 always-off units beside its 31 and its half unit, so that both
ramps carry the units of the four-bit bank (duty offset bank note). That slows the falling ramp,
and the fine range and largest step fall by a few percent at every corner. Duty bench, nominal,
schematic blocks with the extracted delay core, bank at its reset code 4.

| Corner | run | delay loop code | step 0 to 1 (ps) | step 15 to 16 (ps) | step 30 to 31 (ps) | range 0 to 31 (ps) | mid code against the input (ps) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | tree of f038fbd | 33 + 1/2 | 3.56 | 3.45 | 3.29 | 106.86 | -2.14 |
| ss_100C_1v71 | tree of 2f7efb7 | 20 | 3.32 | 3.13 | 2.86 | 96.39 | +3.35 |
| ff_n40C_1v89 | tree of 2f7efb7 | 29 + 1/2 | 3.09 | 3.21 | 3.02 | 96.48 | +5.96 |

In CI of 492e44b, on the same delay core, the ranges were 110.99, 102.01 and 99.90 ps and the mid
code lay 8.6, 13.3 and 14.3 ps above the input. The centring improved and the step window
(3.62 to 4.0 ps) is now missed at all three corners, where it was met at tt before.
