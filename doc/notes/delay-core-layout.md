# Delay core layout

The four-stage line and its two-stage replica are drawn as one block, `delay_core`, by one Magic script, `layout/delay_core.tcl`. It places the kit's own devices from Magic's SKY130 generators and draws every wire, label and via itself. `make layout` runs it in batch and writes the .mag files and one GDS, `build/layout/delay_core.gds`, which holds the block and its stage cell `ap_stage`. Neither is committed.

![delay core](../plots/delay_core_layout.png)

## Floorplan

The block is 303.0 by 154.0 um (46,662 um2). The four line stages sit abutted in the upper row, and the replica's two stages sit under line stages 1 and 2, flipped so that the two rows share one vss rail. Each replica stage thus lies next to the line stage it stands for and has the same orientation, wiring and neighbours. At every stage junction a column holds the native tap follower right beside the rail, its three sinks above it, and on t1, t3, rt0 and rt1 the dummy pre-driver gate beside the follower. The gate wires run up the stages' edge channels 1.45 um either side of the junction, which halves the p-to-n coupling against 0.75 um. The dummy stage of the line sits to the right of stage 4, and the replica's sits in the free row under line stage 3. Both dummies carry copies of a stage's input tracks, so the last drain of the line and of the replica sees a next stage's wiring. vss, the bias inputs and the mirrors' gate lines run on metal4 above the line and below the replica. t0, t2 and t4 leave at the top edge on metal3, toward the pre-drivers, and routp/routn leave at the bottom edge, toward the multiplier.

The stage cell is 60.0 by 46.0 um. Its p and n halves are mirrored about the centre line, with the bias sinks at the bottom, then the degeneration resistor on the centre line, the pair with its loads beside it, a band of four metal3 tracks (outn, inn, outp, inp from the bottom), the negative capacitance, fixed MIMs and input followers, the pmos level-restoring followers in their own wells, and the pmos mirrors at the top. Each 500 fF series MIM sits over its own varactor rows, with the 60 kohm well resistors at the outer edges. Both inputs arrive on the left and both outputs leave on the right, so each input follower sits on the side of the opposite output, which makes a stage's output and the next stage's input the same length on both polarities. The cell's interface is fixed: metal1 rails on its bottom and top edges, metal2 input and output stubs at 17.9 um (p) and 15.9 um (n) on its left and right edges, vtune on metal5 across its full width at 44.9 um, and the ibias stub at x = 22.9 um on its top edge.

## Checks

| Check | delay_core | ap_stage | Run |
|---|---|---|---|
| KLayout deck | 0 errors | 0 errors | `signoff run signoff/delay_core.toml` in the CI rehearsal of fb095c3 |
| Magic full rules | 96 of licon.16, none else | 16 of licon.16, none else | same |
| LVS | 268 devices and 17 ports match | match | same |
| wiring_fF | 3110.1 | 362.5 | same |
| area_um2 | 46,662 | 2,760 | same |

Magic's full rules flag licon.16 ('All taps must be contacted') on every varactor finger's channel, and on a varactor that the kit's generator draws alone at its default size, so it is listed as a tool item in the pending list. The stage's varactors are written in the schematic as eight single-finger devices a side, as drawn, because the sign-off's match sizes a varactor by w and m and does not read vm.

The benches simulate Magic's extraction with parallel transistor fingers merged into arrayed instances (see the extraction CPU note). Extraction is capacitance only, so wire resistance is not in any figure, and neither is the varactor gate resistance of the single-ended contacts that the shortened drain tracks use.

## Drain capacitance

Extracted in the block, each inter-stage drain net carries 37.1 to 37.6 fF, of which about 6 fF couples to its own varactor's well and so sits in parallel with the varactor. The taps carry 13.9 to 14.1 fF, vtune 89.5 fF, and a stage's drvp and gatep 58.8 and 26.8 fF. The schematic was sized with about 7 fF on each drain, so the negative capacitance and the fixed tuning MIM were set again on the extracted line (delay core quadrature note). The stage bench (`signoff sim signoff/delay_core.toml stage` of 08a6358, extracted stage) reads a net drain capacitance of 66.17, 75.71 and 72.06 fF and a net conductance of 682, 558 and 875 uS at 1 GHz at tt, ss and ff, least over the tuning range, so the negative capacitance stays well inside the drain's own capacitance.

## Drawn against schematic

The schematic column is the CI run of e7286ff, where the line and the replica were separate schematics with estimated wire loads. The extracted column is the CI rehearsal of fb095c3 on a clean clone, with every bench on the extraction (line bench for the delay, spacing and flatness at the RTL's held code, lane bench for the eye).

| Figure | Schematic, tt / ss / ff | Extracted, tt / ss / ff |
|---|---|---|
| two-stage delay at the locked code (ps) | 495.16 / 496.40 / 498.64 | 496.80 / 498.42 / 498.16 |
| held delay code | 42.5 / 38.5 / 41.5 | 33.5 / 19.0 / 29.5 |
| pulse-peak spacing (ps) | 374.3 / 342.31 / 411.86 | 389.62 / 351.29 / 643.10 |
| four-stage flatness (dB), limit 1.5 | 0.529 / 0.657 / 1.034 | 1.490 / 1.502 / 1.258 |
| far-end eye at ss, 127 bits, noiseless (mV, UI) | 159.2, 0.8906 | 158.7, 0.8438 |
| wiring capacitance (fF) | 520, estimated | 3110.1 |
| area (um2) | | 46,662 |

The held codes are lower because the extracted drains add delay, so the loop needs less of the varactor, and the smaller fixed MIM takes back only part of that shift. At ff the pulse-peak spacing reads 643 ps against 412 ps on the schematic. We have not looked into the pulse shapes behind it, and no row judges the figure.

## Matching

The line bench measures the replica and the line in one ngspice run, so both see one mismatch draw: the replica's delay from its input pins to routp/routn and the line's from its input pins to t2, at 500 MHz and the RTL's held code. The architecture budgets 15 ps at 3 sigma for the difference.

| Corner | Nominal (ps) | Samples 1, 2, 3 (ps) |
|---|---|---|
| tt_025C_1v80 | 3.77 | -4.17, 45.59, 22.90 |
| ss_100C_1v71 | 5.19 | 0.79, 19.59, 13.22 |
| ff_n40C_1v89 | 2.91 | -6.17, 54.04, 22.50 |

A sample carries the same draw at every corner, so these are three draws, and two of them lie far outside the budget. The block alone shows the same spread. The core bench, with the replica and the line driven by one AC source at the replica's quadrature, reads 17.44, -10.74 and -26.57 ps in three samples at tt on the extraction (sigma 22 ps), and -8.39 to 20.81 ps (sigma 14.6 ps) on the schematic without wires (`signoff sim signoff/delay_core.toml core --samples 3`, with and without `--schematic`, of 52a684e). So the spread belongs to the stage's design rather than to the lane's loop or the layout. The core bench, which drives the replica and the line with the same AC source, reads 0.36, 0.98 and 0.16 ps nominal, so most of the 3 to 5 ps in the line bench comes from the lane's own loads on the replica (the multiplier's port and the loop's wires). The spread in the samples is not yet explained. Each stage's delay depends on its drain common mode, which sets its varactor's bias against vtune, and every stage has its own mirror output and loads, so a few percent of current or resistance mismatch moves one stage's delay by several picoseconds; with the smaller fixed MIM more of Ct sits in the varactor. On the schematic the delay samples read 473.13 to 485.53 ps, but there the replica and the line ran in separate ngspice runs with separate draws, so that figure does not compare directly.
