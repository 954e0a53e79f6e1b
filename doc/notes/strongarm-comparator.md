# StrongARM comparator and its offset trim

`strongarm` is a clocked StrongARM latch with an SR latch behind it. While `clk` is low, four pfets precharge both integration nodes (`drain_p`, `drain_n`) and both latch nodes to the supply, so no decision leaves a memory in the next. When `clk` rises, a weak tail switch starts the input pair, nfet_01v8 32/1.25, which discharges the integration nodes. Each of those nodes carries a 75 fF MIM capacitor besides its devices. Once a node has fallen by a threshold, the cross-coupled latch takes over and one latch node falls to ground. The SR latch takes the decision from the latch nodes through two inverters and holds it while the next precharge runs, so `q` is a full CMOS level from the decision until the next one. The output is 1 when v(inp) - v(inn) plus the offset is positive.

| Port | Dir | Meaning |
|---|---|---|
| inp, inn | in | comparator inputs from `cmp_mux`, common mode 0.9 to 1.2 V (see below) |
| clk | in | strobe `cmp_clk`, decision on the rising edge, high for one 8 ns cycle |
| trim0 ... trim4 | in | offset trim, two's complement, trim4 the sign; a higher trim lowers the offset |
| q | out | decision, held between strobes |
| vdd, vss | supply | 1.8 V |

## Offset and the input pair

The offset comes mostly from the input pair (40 um2 of gate, 0.75 mV of threshold mismatch between the two), then from the latch nfets, 6/0.5. The integration capacitors add gain before the latch engages, which keeps the latch's share small. Each input also carries a 2 pF MIM capacitor to ground. At every strobe the pair draws its channel charge, about 100 fC, from its gates, and without these capacitors the recovery through the mux gates made the offset depend on which path the mux had selected. The comparator input mux note gives the figures.

## Trim

The trim adds capacitance to one integration node, which slows that node and so acts like an input offset. Each unit is a minimum nfet whose gate is on `drain_p` and whose source and drain are on a bit line. When the line is low, the channel is inverted and the unit adds its whole gate capacitance, and when the line is high the unit is off. The sign bit is not inverted, so `drain_p` holds trim + 16 units (offset binary) against 16 units that are always on at `drain_n`, and 15 units held off at `drain_n` match the parasitic of the switched ones. At a trim of zero both nodes therefore carry the same 16 units. Every weight is built from the same unit cell.

We chose a step near 0.2 mV rather than 0.5 mV. The logic's search keeps the last trim at which the decision was still 1, so it leaves anything between zero and one whole step of positive offset, not half a step. The 0.3 mV residual allowed after the trim therefore needs a step of at most 0.3 mV at every corner. The step follows the input pair's overdrive, so it grows with the input common mode and is largest at ff_n40C_1v89.

## Input common mode

The comparator decides within the strobe from 0.8 to 1.5 V of input common mode at every corner. The trim needs a narrower range, because the step at ff_n40C_1v89 reaches 0.3 mV near 1.2 V. The gilbert and duty_sense outputs sit near 0.9 to 1.05 V, which is inside both. The characterisation runs at 1.0 V.

## Results

RESULTS

## Design failures

FAILURES
