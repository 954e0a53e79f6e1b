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

A mismatch run then showed that the comparator's offset depended on the path. At every strobe the comparator's input pair draws about 100 fC of channel charge from its gates, which pulled both inputs down by 95 mV. The inputs recovered through the gates, and the gates' own mismatch turned that recovery into a differential input of up to 6 mV during the decision. With the loop outputs modelled as 10 kohm and 1 pF, the offset read through the delay pair, the duty pair and the swapped duty pair differed by 0.87 mV (seed 7) and 2.58 mV (seed 8) at typical, and the trim, which is found with `zero` asserted, left up to 1.6 mV in the delay path.

| Attempt | gates (nfet/pfet width) | comparator input capacitors | path spread, seed 7 | path spread, seed 8 |
|---|---|---|---|---|
| 1 | 4 / 8 um | none | 0.87 mV | 2.58 mV |
| 2 | 16 / 32 um | none | 0.09 mV | 0.27 mV |
| 3 | 16 / 32 um | 1 pF | 0.06 mV | 0.16 mV |
| 4 | 16 / 32 um | 2 pF | 0.03 mV | 0.08 mV |

We kept attempt 4. Seeds 1 to 5 gave spreads of 0.02 to 0.04 mV with it. Note that a low source resistance made things worse, not better (1.35 mV at seed 8 with attempt 2 and about 0.7 kohm of small resistor in each source), because a short resistor mismatches more than the gate. The kick must land on well-matched capacitors, so the loop filters should end in a capacitor of a picofarad or so, as they do.
