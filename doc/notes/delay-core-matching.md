# Delay core: replica-to-line matching

The delay loop locks the replica's two stages and applies the same vtune to the line, so any
difference between the replica's two-stage delay and the line's moves the line away from 500 ps.
The architecture's matching budget allows 15 ps at 3 sigma, 5 ps at one sigma for the four stages
that the difference compares. The first drawn block read 22 ps at one sigma on the extraction and
14.6 ps on the schematic in the core bench, and up to 54 ps in the line bench. This note gives each
device class's share of that difference, the change of topology that removed the largest share,
and the shares of the new design.

## How the shares were measured

The core bench (`benches/core.py`) drives the replica and the line from one AC source at the
replica's quadrature and prints `replica_line_mismatch_ps`. For the shares, the kit's device files
(`models_fet.spice`, `models_resistors.spice`, `models_capacitors.spice`, the varactor model and the
resistor wrappers under `rescap/`) were copied with every mismatch draw of nfet_01v8, nfet_01v8_lvt,
nfet_03v3_nvt, pfet_01v8, pfet_01v8_lvt, res_high_po, cap_mim_m3_1 and cap_var_lvt multiplied by an
instance parameter, and each device of the bench's netlist was given its class's switch. The device
order and names are unchanged, so a seed draws what the bench's sample draws. With every switch on,
sample 1 read -8.39 ps on the schematic and 17.44 ps on the extraction, the bench's own figures to
the hundredth, and with every switch off it read the nominal 1.78 and 0.36 ps. Each share below is
one class switched on alone, less the nominal. The runs are at tt_025C_1v80 with samples 1 to 3
(seeds 1 to 3), and each costs 12 to 18 CPU s. The shares do not add up exactly, because the
classes interact a little (sample 2 on the schematic sums to 5.5 ps against 4.25 ps with every
class on).

The classes are the bias chain (every diode, pmos mirror and mirror output that sets a stage's
current, and in the bias block the outputs to the core), the stage's tails, its loads, the
varactors, the series MIMs, the followers (input followers, level-restoring pmos followers, their
current sources, tap followers and their sinks, dummy stages and dummy gates), the negative
capacitance (cross-coupled pair, its MOS capacitors and tails), the pair with its degeneration
resistor, the fixed MIM, the varactor bias resistors, and the rest (the bias block's shared cells,
the multiplier and the pre-drivers).

## Shares in the first drawn block

Each group (line, replica) had its own bias diode, pmos mirror and one pmos output per stage, each
stage had its own diode and pmos bias, and each varactor's gate sat on its own stage's drain.

| Class | Schematic, samples 1, 2, 3 (ps) | rms | Extracted, samples 1, 2, 3 (ps) | rms |
|---|---|---|---|---|
| every class | -10.17, +4.25, +19.03 | 12.70 | +17.07, -11.10, -26.93 | 19.49 |
| bias chain | -3.97, +18.75, +20.28 | 16.11 | +17.46, -16.89, -23.46 | 19.50 |
| tails | +3.19, -1.74, +1.13 | 2.20 | -0.03, +1.56, +0.67 | 0.98 |
| loads | +0.30, +0.36, +0.26 | 0.31 | -0.81, -0.28, +0.94 | 0.73 |
| varactors | -8.52, -10.94, -0.15 | 8.00 | -2.51, +2.88, -6.92 | 4.56 |
| series MIM | +0.02, 0.00, 0.00 | 0.01 | 0.00, 0.00, 0.00 | 0.00 |
| followers | -0.01, +0.29, +0.63 | 0.40 | -0.08, +0.16, +0.19 | 0.15 |
| negative capacitance | -0.99, -0.44, -1.87 | 1.25 | +2.42, +1.51, +1.62 | 1.90 |
| pair and degeneration | -0.47, -0.87, -0.28 | 0.59 | -0.08, -0.26, -0.29 | 0.23 |
| fixed MIM | +0.02, +0.11, -0.09 | 0.08 | +0.17, +0.07, -0.10 | 0.12 |
| varactor well resistors | 0.00 | 0.00 | 0.00 | 0.00 |
| rest | +0.07, -0.02, +0.01 | 0.04 | +0.07, -0.02, +0.01 | 0.04 |

The schematic and the extraction order their devices differently, so their samples are different
draws. The bias chain alone gives the whole of the large spread. A stage's delay followed its drain
common mode through the varactor's bias, and each group's chain moved the common mode of all its
stages together, so the difference could not cancel it (D2). The varactors come next, as E1
predicted.

## Topology

One bias chain now feeds all six stages. `xmb` takes the bias block's one 100 uA output for the core
(`ib_core`, in place of `ib_line` and `ib_rep`), and every sink and tail of the six stages and of the
tap followers mirrors it directly. `xmpm` and `xmpd` make the one pmos gate line for the
level-restoring followers' sources. The line and the replica therefore share every mirror device
and differ only in each stage's own output devices. The stage takes that pmos gate line as a second
bias input (`pbias`, right after `ibias`), because the level-restoring followers need a pmos source
and the stage no longer has a pmos diode of its own, and it takes the varactor gate reference
(`vref`).

| Block | Ports |
|---|---|
| delay_core | inp inn t0p t0n t2p t2n t4p t4n rinp rinn routp routn vtune ibias vdd vss |
| ap_stage | inp inn outp outn vtune ibias pbias vref vdd vss |

The drain common-mode term is removed by taking the varactor's gate off the drain. The gate is
coupled to the drain through a second series MIM (`xcgp`, `xcgn`) and biased through a 60 kohm kit
resistor (`xrgp`, `xrgn`) from `vref`, which the block makes once for all six stages from five
stage load units carrying a mirrored 0.1 mA (`xmref`, `xrref1` to `xrref5`, decoupled by `xcref`).
Every varactor is then biased at vref - vtune whatever its own stage's drain common mode, and an
error in vref moves every stage alike, so it drops out of the difference.

We took this rather than referring each well to its own stage's drain common mode, by this
arithmetic. The well is biased from vtune, which the DAC sets up to 0.24 V below vcm, so referring
it to each stage's common mode needs that offset rebuilt in every stage, for example a copy of the
DAC's current through a resistor from the stage's common mode. A 1 % error in that copy is 2.4 mV at
the top code, 1 to 2 ps a stage at 0.4 to 0.8 ps a mV, and the six copies need six more DAC outputs.
The gate resistor of the shared reference carries no DC current, so its only error is leakage
times 60 kohm, microvolts. The short run agrees: on the schematic the bias chain's share fell from
16.1 ps rms to 0.01 ps and the tails' from 2.2 to 0.24 ps.

The DAC is as it was. vref sits about 60 mV above the stages' drains, which puts the lock near the
DAC's mid code and vtune at lock near where the first drawn block held it (1.277 V at tt on the
extraction of e429ebc, against 1.265 V),
so the duty corrector, whose ramp follows vtune, sees about the same tuning.

## The varactor's area

The varactor's own draw in delay, at a given delay per code, goes as the square root of its area
over the capacitance that its tuning part brings into Ct. A larger varactor needs smaller series
MIMs to keep Ct where the stage's time constant wants it, and those MIMs compress its swing, so
four times the area halves the delay per code and the tuning range with it. The replica's delay
against the tuning offset below vcm, core bench at tt on the schematic of the topology commit (loop
delay, 500 ps at the lock):

| Varactor, series MIMs | delay over the DAC's 236 mV around the lock (ps) | steepest (ps a mV) | lock (mV below vcm) |
|---|---|---|---|
| 8 x 5 um, 1 pF each side | 358 to 600 | 1.26 | 273 |
| 8 x 10 um, 500 fF each side | 405 to 630 | 1.22 | 184 |
| 8 x 20 um, 400 fF each side | 461 to 598 | 0.94 | 58 |
| 8 x 20 um, 250 fF each side | 432 to 554 | 0.64 | 192 |

On the schematic 10 um fingers behind 450 fF kept the tuning, and the schematic commit took them.
The extraction then showed that the range they leave does not hold the corners. With 24 fF of
shunt wiring a drain, the stage at ss_100C_1v71 sits on the flat foot of its curve, because its
smallest Ct is larger, and the kit moves the varactor's transition by 112 mV with the MOS corner
(up at ss, down at ff), which the DAC's span must also cover. Core bench on a copy of the extracted
block (first one-chain layout) with the devices scaled, lock code at 3.75 mV a code and flatness:

A code below 0 means a lock above vcm, outside the DAC, and "no lock" that the search found no
quadrature from 300 mV above vcm to 400 mV below it.

| Varactor, series MIMs, fixed MIM, negative capacitance (pair, MOS capacitor) | tt | ss | ff |
|---|---|---|---|
| 10 um, 450 fF, 20 fF, 3 um, 3.5 um | -26.4, 1.56 dB | not run | not run |
| 10 um, 350 fF, 8 fF, 3 um, 5 um | 27.9, 0.89 dB | -3.4, 1.61 dB | 39.4, 0.95 dB |
| 10 um, 500 fF, 8 fF, 3 um, 5 um | 14.0, 1.21 dB | no lock | 12.6, 1.10 dB |
| 7.5 um, 600 fF, 8 fF, 3 um, 5 um | 24.8, 0.99 dB | 7.4, 1.49 dB | 19.8, 1.01 dB |
| 7 um, 1 pF, 8 fF, 3 um, 5 um | 18.7, 1.24 dB | -7.6, 1.41 dB | 9.8, 1.20 dB |
| 6 um, 1 pF, 8 fF, 3 um, 5 um | 26.9, 1.00 dB | 19.5, 1.43 dB | 17.6, 1.06 dB |
| 5 um, 1 pF, 8 fF, 3 um, 5 um | 35.9, 0.87 dB | 35.4, 1.52 dB | 27.8, 0.94 dB |
| 5 um, 1 pF, 8 fF, 5 um, 5 um | 36.7, 0.74 dB | 38.0, 1.15 dB | 29.1, 1.10 dB |
| 5 um, 1 pF, 8 fF, 7 um, 5 um | 37.7, 0.56 dB | 40.9, 0.98 dB | 28.6, 0.44 dB |

So the varactor keeps its first area (eight 5 by 0.5 um fingers a side) behind two 1 pF MIMs, 500 fF
in series as before, and its own term stays about what E1 estimated. Four times the area would need
a stage with a lower Rd and a larger Ct, or the DAC's span doubled, which moves vtune at lock by
about 0.1 V and with it the duty corrector's step, or a coarse range in switched MIM, which needs a
code the logic does not have. The 7 um negative-capacitance pair is what keeps ss flat: with the
3 um pair the gain at ss rose to a bump near 560 MHz and fell 0.9 dB below its low-frequency value
by 1 GHz.

## Shares in the new design

Schematic, sizes of the schematic commit (10 um fingers behind 450 fF), same method and samples:

| Class | Samples 1, 2, 3 (ps) | rms |
|---|---|---|
| every class | -4.31, +2.94, -0.18 | 3.01 |
| bias chain | -0.02, +0.01, 0.00 | 0.01 |
| tails | +0.09, +0.32, +0.24 | 0.24 |
| loads | -2.09, +0.78, +0.10 | 1.29 |
| varactors | -2.46, +3.73, -0.47 | 2.59 |
| series MIMs | -0.01, -0.01, +0.02 | 0.02 |
| followers | +0.65, -0.90, -0.08 | 0.64 |
| negative capacitance | -0.39, -0.47, -0.06 | 0.36 |
| pair and degeneration | -0.01, -0.06, +0.01 | 0.03 |
| fixed MIM | -0.17, -0.18, +0.02 | 0.14 |
| bias resistors | -0.01, +0.01, 0.00 | 0.01 |
| rest | 0.00, -0.11, +0.04 | 0.07 |

Removing three devices from each stage shifts every later draw, so these samples are other draws
than those of the first table. The loads now act on the time constant alone. In the first block a
load that drew high also lowered its drain and so its varactor's bias, which partly cancelled.
Against the 5 ps budget the terms are the varactors (2.6 ps), the loads (1.3 ps), the followers
(0.6 ps) and the negative capacitance (0.4 ps), 3.0 ps in root sum square, with three samples
behind each figure.

On the drawn block of e429ebc (eight 5 um fingers behind 1 pF MIMs, extracted, `signoff sim
signoff/delay_core.toml core --samples 3`), same method and samples at tt:

| Class | Samples 1, 2, 3 (ps) | rms |
|---|---|---|
| every class | +5.77, +11.28, +1.71 | 7.38 |
| bias chain | 0.00, -0.02, -0.02 | 0.01 |
| tails | -0.04, -0.08, -0.04 | 0.06 |
| loads | -0.74, -0.02, -0.19 | 0.44 |
| varactors | +6.71, +11.93, +1.75 | 7.97 |
| series MIMs | +0.01, +0.01, 0.00 | 0.01 |
| followers | -0.31, +0.27, +0.49 | 0.37 |
| negative capacitance | +0.15, -0.13, -0.20 | 0.16 |
| pair and degeneration | +0.31, -0.69, +0.02 | 0.44 |
| fixed MIM | -0.08, +0.05, -0.13 | 0.09 |
| bias resistors | -0.02, 0.00, -0.01 | 0.01 |
| rest | +0.01, -0.13, +0.04 | 0.08 |

With the common-mode term gone, the varactors' own draw is the whole difference, 8 ps rms in these
three samples against E1's estimate of 6 to 7 ps at one sigma, and the budget's 5 ps is missed by
that term alone. Every other class stays under 0.5 ps. The core bench reads 7.70, 13.22 and
3.65 ps at tt (nominal 1.93 ps), 3.38, 11.01 and 0.22 ps at ss (nominal 2.61 ps) and 9.52, 13.23
and 5.33 ps at ff (nominal 1.42 ps). The varactor term needs its own cure, which the extracted
line's tuning range does not leave room for in this stage (see the varactor's area above): a
stage with a lower Rd and a larger Ct, so that four times the area fits, or a coarse range in
switched MIM.

## In the line bench

The line bench measures the replica and the line in one ngspice run at the code that the RTL holds
after training, so its difference also carries the lane's own loads on the replica (5.42 ps at tt
and 6.83 ps at ss nominal on the block of e429ebc). Before, the first drawn block in CI of 492e44b; after, the drawn block of e429ebc
(`signoff sim signoff/lane.toml line --corner tt_025C_1v80,ss_100C_1v71,ff_n40C_1v89 --samples 3`,
extracted delay core, schematics elsewhere). The limit on `delay_two_stage` is 470 to 530 ps.

| Corner, sample | Before: difference (ps) | Before: delay (ps) | After: difference (ps) | After: delay (ps) | After: held code |
|---|---|---|---|---|---|
| tt, 1 | -4.17 | 501.50 | 6.72 | 495.00 | 27 |
| tt, 2 | 46.50 | 466.14 | 8.17 | 510.17 | 35 + 1/2 |
| tt, 3 | 22.90 | 519.01 | 9.81 | 483.26 | 30 |
| ss, 1 | 0.73 | 502.83 | 12.75 | 497.69 | 17, no ready (time-out and rail) |
| ss, 2 | 19.59 | 491.21 | 5.21 | 504.83 | 27 + 1/2 |
| ss, 3 | 13.50 | 509.91 | 15.67 | 491.42 | 22 |
| ff, 1 | -6.17 | 494.30 | 2.67 | 500.85 | 22 + 1/2 |
| ff, 2 | 54.00 | 464.03 | 9.72 | 517.38 | 34 + 1/2 |
| ff, 3 | 22.75 | 526.14 | 5.34 | 481.79 | 25 |

Every sample now holds the delay, and the difference spans 2.7 to 15.7 ps against -6.2 to 54.0 ps
before. In sample 1 at ss one chop phase finds no balance (see the note on a chop phase with no
balance at ss), although the delay at the code held is in range. The samples' difference still
leans one way, as the varactors' share does in the core bench.

## Headroom

The tails, sinks, pair and loads keep their sizes and currents, and their gates sit at the same
diode voltage as before. The level-restoring followers are twice as wide as in the first block,
so they lift the pair's gates less. At ss_100C_1v71, with the lock's tuning, the second stage's
pair sources sit at 0.409 V (0.463 V in the first block) and the first stage's at 0.568 V, against
a tail saturation voltage of 0.227 V, and the followers' pmos sources keep 0.53 V across them
against 0.20 V (schematic operating point). vref reads 1.324 V there, with vcm at 1.248 V.
