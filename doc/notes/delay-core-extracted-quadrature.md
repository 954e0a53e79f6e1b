# Delay core: the extracted replica short of quadrature at ss

The first extraction of the drawn delay core left the delay loop without a lock at ss_100C_1v71. At the top of the core bench's tuning bracket (vtune 50 mV above vcm, past code 0) the replica's loop phase at 500 MHz was still -100.0 degrees against -90, so no code reached 500 ps. At tt and ff it locked, with flatness 0.911 and 0.647 dB.

## Cause

The schematic was sized with about 7 fF of wiring on each drain. Extracted, every inter-stage drain net carried about 45 fF: 12.6 to 13.8 fF to vss, 11 fF to the well of its own varactor, 4 fF to vdd, 3.3 fF to the other drain and about 14 fF to other nets. The mirrored stage runs each chained net about one stage width (62 to 65 um), because the two polarities' lengths add up to twice the width wherever the followers sit. The extra capacitance slows the drain pole, and at ss the varactor already sits near its smallest value at code 0.

## Fix

The stage's varactor rows now sit either side of the track band, each contacted at the end facing it, and the tracks are ordered so that opposite polarities run two pitches apart. That took the chained drain net from 38.3/37.6 fF to 30.8/31.2 fF (p/n, two abutted stages) and the coupling to the varactor well from 10.3 to 6.1 fF. Getting under 25 fF would need stacked rather than mirrored halves, which is a redraw of the stage.

The rest was recovered in the sizes, set by core-bench runs of the extracted line at the three corners:

| Fixed MIM side (um) | MOS capacitor width (um) | Flatness tt / ss / ff (dB) | Quadrature at ss |
|---|---|---|---|
| 3.52 | 4.0 | 0.98 / none / 0.70 | none |
| 3.0 | 4.0 | 1.307 / 1.904 / 0.871 | code 10.8 |
| 3.0 | 4.5 | 1.018 / 1.590 / 0.568 | code 21.0 |
| 3.0 | 5.0 | 1.314 / 1.438 / 1.156 | code 27.8 |
| 3.0 | 5.25 | 1.643 / 1.681 / 1.480 | code 30.5 |
| 3.2 | 5.0 | 1.431 / 1.415 / 1.221 | code 11.8 |
| 2.5 | 5.0 | 1.065 / 1.631 / 1.022 | code 45.7 |

These runs scaled the two devices in a copy of the extracted netlist. The drawn block at 3.0 um and 5.0 um then read 1.326, 1.426 and 1.175 dB (`signoff sim signoff/delay_core.toml core`, extracted). The flatness is sharp in the capacitor width, and ss keeps only 0.07 dB of margin. The response rises to a bump near 600 MHz and then falls away above 800 MHz, most at ss, where the negative capacitance fades sooner. A shorter MOS capacitor (10 um by 1.05 um) did not help.

## At the held code

The line bench judges flatness at the code that the RTL holds after training on the loop's curves, which is not the core bench's AC quadrature. With the loop read at codes 4, 36, 44 and 60, as for the schematic, the held codes were 32.5, 14.5 and 29.5 at tt, ss and ff, and the flatness 1.568, 1.581 and 1.258 dB. At ss the held-code check found both chop phases a code or more off (their balances near 21.6), because below code 22 the tuning at ss moves the loop's product by only about 0.2 mV a code, and the curves between codes 4 and 36 are straight lines. The loop is now read at 4, 22, 32 and 60, which put the held codes at 33.5 (tt) and 19.0 (ss) and the flatness at 1.49 and 1.502 dB (line bench, `signoff sim` of 08f91a9). ss still misses by 0.002 dB and one of its chop phases lies just past a code from its balance.

These are the three recorded attempts at the row on the extracted line: the first extraction (no lock at ss), the shorter drain tracks with the negative capacitance and fixed MIM set again (1.568 and 1.581 dB at tt and ss), and the loop read nearer its lock (1.49 and 1.502 dB). The sizes leave no setting that brings ss under 1.4 dB at the core bench's quadrature, so the next step is in the layout: a stage with its halves stacked rather than mirrored, so that each drain net runs from one stage's right edge to the next stage's left edge instead of about a stage width.
