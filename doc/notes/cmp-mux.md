# Comparator input mux

`cmp_mux` puts either loop's pair on the comparator. Every path is one transmission gate, nfet_01v8_lvt 16/0.15 beside pfet_01v8_lvt 32/0.35 (the shortest pfet_01v8_lvt that the kit models), and a small static decode drives the gates. With `zero` asserted, `outn` takes the same input as `outp`, so both comparator inputs sit at the selected pair's positive side and the trim search sees the comparator's own offset at the loop's common mode. The swap acts on the duty pair only, so the delay pair reaches the comparator in one order whatever `swap` is.

| sel | zero | swap | outp | outn |
|---|---|---|---|---|
| 0 | 0 | x | dllp | dlln |
| 0 | 1 | x | dllp | dllp |
| 1 | 0 | 0 | dccp | dccn |
| 1 | 0 | 1 | dccn | dccp |
| 1 | 1 | 0 | dccp | dccp |
| 1 | 1 | 1 | dccn | dccn |

Each output has four gates on it and each input two, counting a gate from `dlln` to `outp` that is held off, so both sides of every pair see the same junction load and the same kickback path.

## Results

`benches/blocks/cmp_mux_tb.spice` sets the four inputs to 0.9, 1.0, 1.3 and 1.4 V, steps through all eight control states and sinks 1 uA from each output, so the drop gives the gate resistance. Every state routed the expected input at every corner. The mux draws no static current.

| Corner | wrong outputs | largest gate resistance |
|---|---|---|
| tt_025C_1v80 | 0 | 0.19 kohm |
| ss_100C_1v71 | 0 | 0.34 kohm |
| ff_n40C_1v89 | 0 | 0.15 kohm |

The corner runs replace the header line of the deck with the corner's file from `build/corners`.

## Gate size and the comparator kickback

The first gates were nfet_01v8 2/0.15 and pfet_01v8 4/0.15. They had 5.8 kohm at 1.0 V at typical, because both devices are near threshold in the middle of the range, so we moved to the low-threshold devices at twice the width (0.79 kohm at typical, 1.37 kohm at ss_100C_1v71).

A mismatch run then showed that the comparator's offset depended on the path. At every strobe the latch's input pair draws about 100 fC of channel charge from its gates, which pulled both inputs down by 95 mV. The inputs recovered through the gates, and the gates' own mismatch turned that recovery into a differential input of up to 6 mV during the decision. With the loop outputs modelled as 10 kohm and 1 pF, the offset read through the delay pair, the duty pair and the swapped duty pair differed by up to 2.6 mV, and the trim, which is found with `zero` asserted, left up to 1.6 mV in the delay path.

| Attempt | gates (nfet/pfet width) | comparator input | path spread, seed 7 | path spread, seed 8 |
|---|---|---|---|---|
| 1 | 4 / 8 um | latch pair on the inputs | 0.87 mV | 2.58 mV |
| 2 | 16 / 32 um | latch pair on the inputs | 0.09 mV | 0.27 mV |
| 3 | 16 / 32 um | as 2, with 1 pF on each input | 0.06 mV | 0.16 mV |
| 4 | 16 / 32 um | as 2, with 2 pF on each input | 0.03 mV | 0.08 mV |
| 5 | 16 / 32 um | static preamplifier | below 0.006 mV | below 0.006 mV |

Attempt 4 was good enough on the offset, but its 2 pF would have slowed the last section of the duty sense from 13 ns to 53 ns. In attempt 5 the comparator has a static preamplifier in front of the latch (see the comparator note), so its inputs carry a fixed gate capacitance and no kick, and the spread fell below the bisection's resolution. The wide gates were kept. Note that with the kick present a low source resistance made things worse, not better (1.35 mV at seed 8 with attempt 2 and about 0.7 kohm of short resistor in each source), because a short resistor mismatches more than the gate.

The path spread is printed by `benches/comparator.py` as `path_spread_mv`. The attempts above were run with a scratch bisection of the same three paths at trim zero, with the kit's mismatch models at typical and the listed seeds.

## Chop edges and the duty sense

A chop edge swaps the duty pair on the comparator inputs. The comparator-side nodes then
charge-share with the sense outputs, and while the gates switch both swap paths conduct for a
moment, because each gate's pfet is driven through its own small inverter. In a duty-loop run at
tt (schematic with estimated wire loads, nominal, code 16) the sense output fell from 44 mV to
5 mV within 1 ns of the edge and recovered with the sense's own poles. The logic waits 100 ns
after each chop edge, which we estimate leaves about 0.1 mV of the loss at the decision. The duty-loop
characterisation runs each chop phase from its own operating point for this reason. Break-before-
make enables would remove most of the loss and are not built yet.
