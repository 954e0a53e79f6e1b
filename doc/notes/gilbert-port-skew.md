# Multiplier: port skew and the zero at quadrature

The phase detector must give zero output when the replica output lags the reference by exactly 90 degrees, and the budget allows 5 ps (0.9 degree) of skew between its ports. A Gilbert cell is not symmetric: the bottom pair drives the quad's sources through their own capacitance, while the quad is driven at its gates.

## One cell, then two with the ports exchanged

In a design run with sines at 500 MHz behind 50 ohm (typical, 160 mVppd on a and 140 mVppd on b), one cell with a on the bottom pair put the zero at 98.0 degrees, and one cell with b on the bottom pair put it at 76.4 degrees. So the bottom path is about 11 degrees (60 ps) slower than the quad path. The multiplier now holds both cells with their outputs in parallel, and the skew enters the two products with opposite signs. Their sum put the zero at 85.9 degrees in the same run.

## The chop switches followed the common mode

The remaining 4 degrees came from the chop switches, which then sat in front of the coupling capacitors. Port a sat at 1.58 V and port b at 1.45 V, and the switch resistance differs between the two levels. With both ports at 1.5 V the zero was at 90.0 degrees. The switches now sit behind the coupling, where both ports have the same gate levels, and the zero came to 89.8 degrees with the ports at 1.58 V and 1.45 V again.

## The replica's tap follower

In the loop, port b is the replica's output, which is a tap follower as in the line, while port a took the reference at the replica's input pins. The follower's delay into the multiplier's load (about 100 fF) counts as replica delay, so the loop locked the two stages short. At the held code the main line gave 463 ps at tt_025C_1v80 and 457 ps at ss_100C_1v71. Port a now goes through a copy of that follower with the same sink and load, so both ports are one follower away from the stages.

## Design bench figures

`benches/blocks/gilbert_tb.spice` drives port a at the reference's level and port b through a copy of the replica's tap follower, loads the output with the comparator select and the comparator, and reads the chopped signal at 80, 90 and 100 degrees. Schematic with estimated wire loads, no mismatch, multiplier with its port gain stages:

| Corner | Zero error (ps) | Slope (mV/degree) | Chop settling, first order (ns) | Output common mode (V) |
|---|---|---|---|---|
| tt_025C_1v80 | 0.92 | 1.03 | 16.7 | 1.37 |
| ss_100C_1v71 | 0.67 | 0.78 | 20.0 | 1.20 |
| ff_n40C_1v89 | -0.39 | 1.10 | 13.8 | 1.54 |

The gain stages sit behind both followers and are loaded alike, and in two mismatch draws at typical the zero moved by -1.1 and -0.1 ps. Note that the output common mode reaches 1.54 V at the fast corner, above the 1.4 V to which the select's transmission gates were sized, while the comparator is characterised at 1.0 V. The select passed it and no decision had the wrong sign at ff_n40C_1v89 in the line bench, but a larger load would bring it back into that range at the cost of headroom at the slow corner.
