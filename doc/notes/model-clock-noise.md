# Random jitter of the clock path for the model

The model's RJ is the noise of the clock path from the duty corrector to the CML mux. Each stage is read at its own transition: a `.noise` run at an operating point that puts the stage in the middle of its swing, where only the stage's own devices count, divided by the slope of the stage's output where it crosses that level in the clock transient. The stages' figures add in quadrature, and the bench prints the rms over the mux output's edges for each block (`rj_dcc_ps`, `rj_clk_cml_ps`, `rj_mux_ps`) and for the path (`rj_ps`).

## Why not the buffer's output at its DC balance

The first RJ read the CML clock buffer's output noise at the input level where its outputs balance. At that level every stage of the buffer sits in its high-gain region at once, so the noise of its first inverter reaches the output through a gain of 800 to 17,000, and at ff_n40C_1v89 the figure was 9.21 ps. Along a real edge each stage is in transition only for its own few picoseconds, and the later stages are not in their high-gain region when an earlier one switches. The noise summary of ngspice gives each device's share of the output noise, so a stage's own share can be taken at its own output and the earlier stages' amplified noise left out.

## Operating points

| Point | Deck | How it is set | Stages read there |
|---|---|---|---|
| clock | buffer | bench clock into the buffer, bisected until its outputs balance (to 256 nV) | first inverters, split nodes |
| drivers | buffer | both split nodes held through 1 ohm, bisected until the pair gate drivers sit at half the supply (to 20 uV) | pair gate drivers, pair |
| cells | corrector | each cell's window input held through 1 ohm and its reset switch held off, both cells searched by regula falsi on shared operating points, each straight on gmin stepping, until each ramp meets its crossing level (to 0.5 mV) | the converters' three stages |
| drivers, held | path | split nodes held at the level the buffer deck found | mux selector |

The bench fails when a point's condition is left more than 5 mV off (2 mV for the clock's balance, 50 mV for the mux's held point). Every DC point of these decks is an operating point that takes a stepping, so the searches are bisections, about a fifth of the points of the sweeps that would close in as far. The buffer deck drives the buffer from the bench clock because the corrector only passes edges and has no DC crossing. The mux is read in the whole path's deck, because the line is its load, and the line draws no DC current, so the level found without it holds there.

The held inputs are needed in three places. At the clock's balance the two pair gate drivers both sit near the supply, so their noise would read as nothing, while along an edge each crosses the middle. Driven from one source through 50 ohm, the two split nodes differed by 21 mV, which the drivers turned into 260 mV between the pair's gates, so the pins are 1 ohm. In the corrector, a sweep of the bench clock reached the falling-edge cell through its late window input, whose two extra inverters raise the gain so far that the ramp jumped by 48 mV between points 256 nV apart. With the window input held directly, both cells balance within 0.5 mV.

The ramp and its crossing level are read through the converter's first stage, which owns the cell's current path, its units and its bias filter besides its own pair. The ramp node itself carries noise far above the converter's bandwidth, and only what passes that stage reaches the decision.

## Figures

Model bench at tt_025C_1v80 on bd6c421 (and the same figures on f7b38ee), nominal, schematic with estimated wire loads, at the held delay code 42.5, duty code 29.5 and bank 4. The per-stage columns come from that run's noise summaries and transient, through the bench's own functions.

| Block | Stage | Own noise (mV rms) | Slope (mV/ps) | Jitter (ps rms) |
|---|---|---|---|---|
| clk_cml | first inverter, true | 3.00 | 31.4 | 0.096 |
| clk_cml | first inverter, complement | 2.22 | 33.1 | 0.068 |
| clk_cml | split node, true | 2.29 | 37.7 | 0.061 |
| clk_cml | split node, complement | 0.41 | 16.1 | 0.028 |
| clk_cml | pair gate driver, true | 2.38 | 22.1 | 0.119 |
| clk_cml | pair gate driver, complement | 2.38 | 28.4 | 0.096 |
| clk_cml | pair | 0.41 | 15.7 | 0.026 |
| dcc | rising cell and converter, first stage | 2.63 | 1.71 | 1.538 |
| dcc | rising cell, converter second stage | 1.62 | 3.95 | 0.411 |
| dcc | rising cell, converter third stage | 1.97 | 6.04 | 0.327 |
| dcc | falling cell and converter, first stage | 2.63 | 1.62 | 1.622 |
| dcc | falling cell, converter second stage | 1.62 | 3.76 | 0.431 |
| dcc | falling cell, converter third stage | 1.90 | 5.66 | 0.336 |
| mux | selector | 0.51 | 12.1 | 0.042 |

Each corrector stage acts on half of the mux output's edges, so its share of the rms is its figure over the square root of two. The bench printed `rj_dcc_ps` 1.669, `rj_clk_cml_ps` 0.2055, `rj_mux_ps` 0.04195 and `rj_ps` 1.682, against 0.5658 ps by the former method at this corner (CI of f0e552e). The points were reached within 0.40 mV (rising ramp), 0.06 mV (falling ramp), 2.7 uV (clock balance) and 0.05 mV (pair gate drivers), and the mux's held point left the clock 17.5 mV off balance.

At ff_n40C_1v89 (model bench on f7b38ee, delay code 43, duty code 27.5, bank 4) the same method gives `rj_ps` 1.441, of which `rj_dcc_ps` 1.434, `rj_clk_cml_ps` 0.1403 and `rj_mux_ps` 0.03099, against 9.213 ps by the former method. The corrector's first stages read 2.19 mV over 1.66 and 1.58 mV/ps (1.33 and 1.39 ps), and the buffer's stages 0.02 to 0.08 ps. At sf_100C_1v71 (13c4fc0) it gave 1.758 ps. At ss_100C_1v71 the model bench on f7b38ee stopped after training, before any block deck: the duty loop's phase codes reached code 31 and timed out (flags 0x0c, cold codes delay 36.5 and duty 31), so no RJ was read there.

## Against a kT/C estimate

A kT/C estimate gives about 0.1 to 0.5 ps for a CML clock path, and the buffer and the mux agree with it: 0.21 ps together, from stages of 0.4 to 3 mV at 12 to 38 mV/ps. The corrector is not a CML path. Its edges come from a ramp that crosses its level at 0.74 mV/ps, thirty times slower than the buffer's outputs, and the converter's first stage turns that into only 1.6 to 1.7 mV/ps, while its output carries 2.6 mV of noise. In the rising cell of the run above, 1.55 mV of that comes from the tail of the crossing level's replica (`xtr`), 1.16 and 1.09 mV from the converter's two input devices, 0.6 mV from each of the two resistors that set the crossing level and 0.51 mV from the replica's steering device. The crossing level has no capacitor of its own, so its replica's noise reaches the converter over several GHz. A capacitor on the crossing level (a few hundred fF) would filter most of it, and a steeper ramp at the crossing would divide all of it.

The noise at a stage's output is read at a DC point, where it has settled. The ramp starts from its reset level on every edge, so its own part has not reached that level when the ramp crosses, and the figure is an upper bound for that part. The crossing level's replica and the converter run all the time, so theirs is not.

## What is not read

The corrector's CMOS gates ahead of the cells (the input buffers, the window gates and the cells' own drivers, six on each edge) are not read by the bench. At the clock's DC balance they read 2.1 to 3.7 mV of own noise each in a scratch run at tt_025C_1v80, and at the slopes of the buffer's similar gates (30 to 40 mV/ps) that is about 0.1 ps each, about 0.2 ps for an edge in quadrature against the 1.6 ps of its cell. The gates after the converter (the pulse gates, the output latch and the output driver) switch from one held state to the other and have no DC point inside their transition, so they are not read either, and they are of the same size and speed.

## What was tried

- The whole path's DC balance with each stage's own devices (no held inputs): the pair gate drivers sat near the supply and read almost no noise, and the falling cell could not be balanced.
- The corrector's points in the whole path's deck, with the line: each DC point took about 0.4 CPU s, and the two searches about 80 s. They now run in a deck of the corrector and the buffer alone.
- Noise summaries printed as text took about 0.9 s a run, and are now written as ASCII raw files (0.2 s).

## A ramp at the end of the run

The first model bench at ss_100C_1v71 on the merged tree stopped with "stage rise_converter_third
does not cross 0.5732 V after its ramp". The clock run ends at 8.5 ns and the last rising-edge ramp
crossed at 8.423 ns, while the converter's third stage crosses about 80 ps after its ramp at ss,
so that stage had no crossing inside the run. Ramps in the run's last half period are now left
out, and the same run's waves then give `rj_ps` 1.842 (of which `rj_dcc_ps` 1.814). A test puts
a ramp 0.3 ns before the end, and another, in which a stage misses a whole cycle, must still fail.
