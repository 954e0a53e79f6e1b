# Delay core layout

The four-stage line and its two-stage replica are drawn as one block, `delay_core`, by one Magic script, `layout/delay_core.tcl`. The script reads every device size from `analog/ap_stage.spice` and `analog/delay_core.spice`, places the kit's own devices from Magic's SKY130 generators and draws every wire, label and via itself. `make layout` runs it in batch and writes one GDS, `build/layout/delay_core.gds`, which holds the block and its stage cell `ap_stage`, the rails netlist `build/layout/delay_core_rails.spice`, and the merged extraction that the benches simulate. None of these is committed.

![delay core](../plots/delay_core_layout.png)

## Stage

The stage cell is 91.54 by 60.4 um. Its two halves are mirror images about the vss rail on the centre line, with a vdd rail on each edge, so a stage turned upside down keeps its rails and ports. The p half (inp to outn) is drawn above the centre line and the n half (inn to outp) below it. The signal flows one way on both halves. Along each half we find, from the input edge:

- the input follower and its sink,
- the series MIM on the follower side (drvp to varp),
- the drain-side MIM (outn on its top plate, polyp on its bottom plate) over the eight varactor fingers, with the two 60 kohm bias resistors beside them,
- the pair with its tail, the degeneration resistor across the centre line, the negative capacitance, the fixed tuning MIM, the level follower with its pmos current source, and the loads at the output edge.

The drain therefore starts at the drain-side MIM's top plate and runs on metal2 through the pair's zone to the next stage's follower, so no drain crosses the cell. The drain-side MIM is mirrored, so its top plate opens toward the pair and its bottom plate's strip faces the series MIM. The bottom plate lies over the varactor gates, which are on polyp too. Every stage of the line alternates in orientation, so a drain stays in its half from the pair to the next follower: the output of a half is the other polarity, and the next stage, turned over, takes it in the same half.

The shared bias nets run on metal4 tracks across the centre band, vtune on the centre line and ibias, pbias and vref at 0.9, 1.8 and 2.7 um either side of it. Each half connects to its own track, and the two tracks of a net are joined inside the cell on metal3, which keeps the cell the same when turned over.

| Port | Layer | Place in the cell |
|---|---|---|
| inp, inn | metal2 | left edge, 9.95 um above and below the centre line |
| outn, outp | metal2 | right edge, 9.95 um above and below the centre line |
| vss | metal1 | centre rail, 1.6 um wide, with metal5 over it |
| vdd | metal1 | both edge rails, 1 um wide, with metal5 over them |
| vtune | metal4 | centre line, full width |
| ibias, pbias, vref | metal4 | tracks at 0.9, 1.8 and 2.7 um either side of the centre line, full width |

## Block

The block is 434.2 by 126.8 um (55,207 um2). The line's four stages sit in the upper row, stages 2 and 4 turned upside down, with a junction column before each stage and after the last. The replica's row below is the mirror image of the line's first two stages and their columns, so the rows share one vdd rail and each replica stage has the same orientation, wiring and neighbours as its twin. Each column holds, for each half, the native tap follower on the drain that passes through on metal2, its sink, and on the untapped junctions (t1, t3, rt0 and rt1) the dummy pre-driver gate in its own substrate ring. t0, t2 and t4 leave at the top edge on metal3, and routp and routn at the bottom edge. The dummy stage after line stage 4, and the one after replica stage 2, are a next stage's two input followers drawn by the stage's own follower procedure, each with its 2Ct MIM. The bias chain (xmb, xmpm, xmpd) and the varactor gate reference (xmref, its five load units and its MIM) sit once in the replica row beside the replica's dummy stage. The rows' tracks are joined at the right end, where vtune and ibias are brought out.

## Rails

Every rail is strapped on metal5 along its row: a 4.75 um strap over each outer vdd rail, a 3.5 um strap over the shared vdd rail between the rows and a 9.3 um strap over each row's vss rail. The MIMs sit 1.15 um clear of the vss strap and 0.7 um clear of the vdd straps, because a strap over the drain MIM's top plate edge added about 2.5 fF to the drain. Stacks from metal1 to metal5 tie the rails to the straps in every column, in two places inside every stage (the follower's zone and the pair's zone) and in the bias block. Each strap ends in a labelled pin at both edges of the block, so every rail is fed from both ends. The two rows' vss rails are also joined on metal2 at the right end, because otherwise the replica's vss would reach the line's only through the substrate.

`make layout` writes `build/layout/delay_core_rails.spice`, the subcircuit `delay_core_rails`, from the same strap widths and stack positions that the script paints, with the kit's typical sheet and cut resistance from its Magic technology. Each strap is a chain of resistors between stacks, each stack is a resistor from its rail to its strap, and each stage, column, dummy stage and the bias block draws from its own node (`vdd_line_s1`, `vss_rep_s2`, `vdd_bias`), which reaches the nearest stacks on either side through its metal1 rail. The pins are `vdd_pin_left_top` to `vss_pin_right_rep`. A stage's node sits at its middle, so the model overstates each stage's own drop, alike for the line and the replica. The core bench takes each group's current from the block's own operating point and reads, on the extraction at tt, 11.91, 14.82, 14.89 and 13.47 mV of drop (vdd and vss together) on line stages 1 to 4 and 11.71 and 14.46 mV on replica stages 1 and 2. The line-to-replica difference of twin stages, `rail_drop_difference_mv`, is 0.353, 0.355 and 0.342 mV at tt, ss and ff, against the row's 1 mV.

## Checks

Run: `signoff run signoff/delay_core.toml` and `make layout` on commit f0de15e (the drawing of 7b0b980 at the sizes of e429ebc). The configuration reads SIGNOFF OPEN: lvs, pex, the fault and every spec row pass, and drc is open on the pending licon.16 rows alone.

| Check | delay_core | ap_stage |
|---|---|---|
| KLayout deck | 0 errors | 0 errors |
| Magic full rules | licon.16 only, 96 marks on the 96 varactor channels | licon.16 only, 16 marks on the 16 varactor channels |
| LVS | 272 devices, 114 nets, match | 43 devices, 22 nets, match |
| finger merge | 899 devices into 356, 1029 capacitors of 5299.58 fF in both | |
| wiring_fF | 5,299.6 | 716.7 |
| area_um2 | 55,207 | 5,553.2 |
| layout fault | fails LVS | |

The finger merge keeps every device count and total width of each device type. Magic's licon.16 on the varactor channels is the kit's own rule deck, as before; on some builds Magic reports a channel in two or three pieces, so the number of marks can exceed the number of channels. The layout fault leaves the replica's dummy stage out (one line). In a copy with it applied, `make build/layout/delay_core.gds` and LVS fail on 39 MIMs against 41, 69 nfet_01v8 against 71 and 46 nfet_01v8_lvt against 48, and the configuration's own fault check passes.

## Drain capacitance

The numbers are the extracted block's capacitors on one inter-stage drain net (d1p), from `build/extracted/delay_core.spice` of that build, and the stage bench on the extracted stage chain in the same run. Every inter-stage drain of the line and the replica reads within 0.1 fF of d1p.

| Drain net d1p, extracted | Before (CI rehearsal of fb095c3) | Now |
|---|---|---|
| all wiring capacitance (fF) | 37.1 to 37.6 | 70.3 |
| of which to the drain MIM's own bottom plate (fF) | none, there was no drain MIM | 44.6 |
| of which to vss (fF) | 11.0 | 10.3 |
| of which to vdd (fF) | 3.5 | 4.4 |
| the rest (fF) | 22.6 | 11.1 |

The 44.6 fF is the drain-side MIM's top-plate metal4 over its own bottom plate, which Magic counts as wiring. It lies in parallel with that 1 pF MIM and loads nothing else. Without it a drain carries 25.7 fF, against the 15 fF target. Of that, 1.8 fF couples to the stage's own drvn (in parallel with the fixed tuning MIM), 0.9 fF to the next follower's output and 1.5 fF to the tap follower's output, which follow the drain. The stage bench reads `drain_wiring_ff = 65.66` and `drain_wiring_shunt_ff = 21.03` at every corner on the stage chain, which has no junction column, and the stretch row `drain_wiring` holds the second figure to 15 fF. The target is not met. By our estimate from the drawn lengths, the largest parts left are the metal2 run through the pair's zone and the column (about 32 um, near 3 fF), the drain MIM's top-plate fringe (about 2 fF), and the contacts and straps of the loads, the negative capacitance and the two followers on the drain (1 to 1.5 fF each).

## Drawn against schematic

The schematic column is the CI run of e7286ff (the first schematics with estimated wire loads),
the first drawing's the CI rehearsal of 492e44b, and the redrawn block's the CI rehearsal of
a5acb74, all on the line bench at the RTL's held code except the eye (lane bench) and the rail
drops (core bench). The core bench of a5acb74, with the block alone at the replica's quadrature,
reads a four-stage flatness of 0.708, 0.993 and 0.596 dB and a two-stage delay of 506.62, 508.31
and 505.09 ps at tt, ss and ff.

| Figure | Schematic, tt / ss / ff | First drawing, tt / ss / ff | Redrawn, tt / ss / ff |
|---|---|---|---|
| two-stage delay at the locked code (ps) | 495.16 / 496.40 / 498.64 | 496.80 / 499.81 / 498.16 | 495.82 / 499.10 / 500.52 |
| held delay code | 42.5 / 38.5 / 41.5 | 33.5 / 20.0 / 29.5 | 30 / 21.5 / 26.5 |
| pulse-peak spacing (ps) | 374.3 / 342.31 / 411.86 | 389.62 / 352.03 / 643.10 | 677.55 / 344.88 / 652.01 |
| four-stage flatness (dB), limit 1.5 | 0.529 / 0.657 / 1.034 | 1.490 / 1.489 / 1.258 | 0.875 / 1.128 / 0.643 |
| far-end eye at ss (mV, UI) | 159.2, 0.8906 | 158.8, 0.8438 | 167.3, 0.8125 |
| rail drop difference of twin stages (mV), limit 1 | | not printed | 0.353 / 0.355 / 0.342 |
| area (um2) | | 46,662 | 55,207 |
