# Delay core: the core bench

The drawn delay core holds the four-stage line and the two-stage replica as one block, and `signoff/delay_core.toml` judges it on its own with one row, the four-stage flatness of the extracted line at the replica's quadrature. The bench `core` (`benches/core.py`) puts the block between its neighbours' schematics and tunes it to the delay loop's zero with AC runs alone.

## Bench

The block's neighbours are taken from the project as they stand in the lane:

| Pins | Driven or loaded by |
|---|---|
| inp, inn | the CML mux's level (vdd - 0.2 V) behind 270 ohm, as in the line bench |
| t0, t2, t4 | pre-drivers of 8, 32 and 16 units, each output with the line bench's 60 fF driver estimate |
| rinp, rinn | the reference at vdd - 0.2 V behind the kit's 2 kohm with 225 fF of MIM at the pins, which gives the reference buffer's own output impedance at 500 MHz (about 670 - j920 ohm at typical) |
| routp, routn | the multiplier's port b, with the reference on port a and chop in phase 0 |
| ibias | the bias block's delay core output from 100 uA, its other outputs into diode loads |
| vtune | a source at vcm less an offset, behind the DAC's span resistor and with its 1 pF filter |

One ngspice process runs in pipe mode and keeps the circuit loaded. The bench steps the offset with `alter` and runs one AC point at 500 MHz for each step. A regula falsi search (Illinois form) starts from a bracket of 50 mV above vcm to 400 mV below it and stops within 0.01 degree, after at most 12 points. At the offset found it reads the operating point, the line's two-stage point at 500 MHz and the four-stage sweep, with the line driven alone. The flatness is the line bench's own figure, from `line.flatness` on the same 40-point sweep from 50 MHz to 1 GHz.

## The delay loop's zero

The multiplier takes the reference through its copy of the replica's output follower (see the section on the replica's tap follower in the note on the multiplier's port skew). So the loop holds the replica's output in quadrature with that copy, and not with the replica's input pins. The bench searches on the phase of routp - routn against the copy's output inside the multiplier, which is a schematic in both the schematic and the extracted runs.

At the pins the replica then reads one follower more than 500 ps, so `replica_delay_ps` is about 520 ps. Its counterpart `line_delay_ps` is the line from its input pins to t2, which also ends in a follower, and `replica_line_mismatch_ps` is the replica's figure less the line's. `delay_two_stage_ps` is the line bench's t0-to-t2 delay at the same tuning.

Locking the pins in quadrature instead puts the tuning 20 to 35 mV (five to nine codes) nearer vcm, where the line runs one follower short. That version of the bench gave 0.907, 1.180 and 1.548 dB on the schematic at tt, ss and ff.

## Results

`signoff sim signoff/delay_core.toml core --corner CORNER --schematic --samples 0`, nominal. The schematic of the block carries no wire loads, so these figures are not the extracted ones that the row asks for.

| Corner | Flatness (dB) | Gain at 50 MHz (dB) | vtune (V) | Replica, pins (ps) | Line, inp to t2 (ps) | Mismatch (ps) | Line, t0 to t2 (ps) | AC points | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.537 | -2.399 | 1.2151 | 524.44 | 522.59 | 1.86 | 508.98 | 5 | 2.5 |
| ss_100C_1v71 | 0.603 | -0.265 | 1.0359 | 531.13 | 528.70 | 2.43 | 511.06 | 9 | 3.0 |
| ff_n40C_1v89 | 1.376 | -6.569 | 1.4009 | 518.63 | 517.16 | 1.46 | 507.02 | 7 | 3.6 |

A whole `signoff sim` of the bench takes 3.8 to 5.1 CPU s a corner. With the line's and replica's own schematics (which carry the estimated wire loads) in place of the block, the same bench gave 0.427, 0.691 and 1.046 dB, close to the line bench's 0.529, 0.657 and 1.034 dB at its held codes. The negative capacitance in each stage was sized with those wire loads, and without them the figures move by +0.11, -0.09 and +0.33 dB, most at ff.

Wires outside the block (the taps across to the pre-drivers, the replica's output across to the multiplier) are not in the bench, and the extracted block brings only its own.

## Rail drops

`make layout` writes the drawn vdd and vss rails, straps and via stacks as one resistor subcircuit,
`build/layout/delay_core_rails.spice`, with a node for every pin and one for every stage and column
where the block draws current. After the search the bench runs one operating point of the block at
the tuning found, with each device's supply pins moved onto its group's own nodes and fed through
0 V sources, so it reads each stage's and column's vdd and vss current from the block's own
operating point. The schematic block is grouped by instance (xs1 to xs4, xrs1, xrs2, the tap
columns, the dummies and the bias chain), and the extracted block by the nets its devices touch,
a tap before a stage's own nets before a drain. The currents then go into the rails' resistor
network, with every pin held at its supply, and a stage's drop is its vdd node's fall plus its vss
node's rise.

| Figure | Meaning |
|---|---|
| rail_drop_line_s1_mv to rail_drop_line_s4_mv, rail_drop_rep_s1_mv, rail_drop_rep_s2_mv | each stage's supply drop |
| rail_drop_difference_s1_mv, rail_drop_difference_s2_mv | line stage's drop less its replica twin's |
| rail_drop_difference_mv | the larger of the two in magnitude, which the architecture holds within 1 mV |

The bench fails when the rails netlist is missing, has a port it does not know, holds anything but
resistors, joins a vdd pin to a vss pin, or leaves a node the block draws from without a path to a
pin.

