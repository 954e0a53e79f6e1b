# StrongARM comparator and its offset trim

`strongarm` is a static preamplifier followed by a clocked StrongARM latch and an SR latch. The preamplifier is an nfet_01v8 pair, 48/2, with 40 kohm res_high_po loads and a 20 uA tail mirrored from a resistor reference, so its gain and its output common mode do not follow the input common mode (with the earlier 32/1.25 pair the gain was 6.1 to 9.0 and the output common mode 1.36 to 1.51 V over the three corners, and the gain moved by 4 % from 0.9 to 1.2 V of input). While `clk` is low, four pfets precharge both integration nodes (`drain_p`, `drain_n`) and both latch nodes to the supply, so no decision leaves a memory in the next. When `clk` rises, a weak tail switch starts the latch's input pair, which discharges the integration nodes (75 fF of MIM each, besides the devices). Once a node has fallen by a threshold, the cross-coupled latch takes over and one latch node falls to ground. The SR latch takes the decision from the latch nodes through two inverters and holds it while the next precharge runs, so `q` is a full CMOS level from one decision to the next. The output is 1 when v(inp) - v(inn) plus the offset is positive.

| Port | Dir | Meaning |
|---|---|---|
| inp, inn | in | comparator inputs from `cmp_mux` |
| clk | in | strobe `cmp_clk`, decision on the rising edge, high for one 8 ns cycle |
| trim0 ... trim4 | in | offset trim, two's complement, trim4 the sign; a higher trim lowers the offset |
| q | out | decision, held between strobes |
| vdd, vss | supply | 1.8 V |

## Why a preamplifier

The latch's input pair draws its channel charge, about 100 fC, from its gates at every strobe. When the latch pair sat directly on the inputs, that kick pulled them down by 95 mV, and their recovery through the mux gates and the loop filters made the offset depend on the selected path by up to 2.6 mV. The comparator input mux note has the attempts. The preamplifier's gates carry a fixed charge, so the mux and the loop filters now see a constant capacitance (about 0.6 pF by the gate area) and no kick. The latch kicks the preamplifier's outputs instead, where 100 fF on each output takes it. The preamplifier also divides the latch's own mismatch by its gain, so the offset comes mostly from the preamplifier pair (96 um2 of gate each, 0.5 mV of threshold mismatch between the two by the kit's matching constant).

## Trim

The trim adds capacitance to one integration node, which slows that node and so acts like an input offset. Each unit is an nfet 0.42/0.21 whose gate is on an integration node and whose source and drain are on a bit line. When the line is low, the channel is inverted and the unit adds its whole gate capacitance, and when the line is high the unit is off. Every bit has 2^k units on each node, driven by a line and its complement, so each bit moves its units from one node to the other and 31 units are always on. The mean capacitance of the two nodes, which sets the step, is then the same at every code, and one code step moves two units. The sign bit's sense is turned, so `drain_p` holds trim + 16 units (offset binary) and `drain_n` the other 15 - trim. A trim of zero thus leaves one unit more on `drain_p`, half a step of negative offset that the search takes out with the rest. Every weight is built from the same unit cell.

We chose a step near 0.2 mV rather than 0.5 mV. The logic's search keeps the last trim at which the decision was still 1, so it leaves anything between zero and one whole step of positive offset, not half a step. The 0.3 mV residual allowed after the trim therefore needs every step to stay below 0.3 mV, at every corner and code. Because the step is set at the latch, behind the preamplifier, it no longer follows the input common mode, and the preamplifier's gain and the latch's own sensitivity move in opposite directions over the corners.

## Input common mode

The comparator decides within 1.4 ns at typical for any input common mode from 0.8 to 1.5 V, and the decision time moves by less than 0.02 ns over that range, because the preamplifier's tail is a current source and its output common mode is set by the supply. The trim step moves with the preamplifier's gain. The gilbert and duty_sense outputs sit near 0.9 to 1.05 V. The characterisation runs at 1.0 V. The mux gates were checked from 0.9 to 1.4 V.

## Results

The design bench `benches/blocks/strongarm_tb.spice` drives the comparator without mismatch from two 10 kohm and 1 pF sources and loads `q` with the logic's synchroniser flop. It finds the threshold at every trim code by bisection, then strobes every 112 ns (the logic's shortest decision interval) with the input 1 mV on either side of the threshold at six common modes from 0.8 to 1.5 V. The decision time runs from `clk` at half supply to `q` at half supply, from the opposite state, and is the slower edge. The current is the mean over two decisions, and most of it is the static current of the preamplifier and its bias. The deck was run at the other corners by replacing its header line. It takes 270 to 340 CPU seconds a corner. The ss and ff rows were run with the earlier preamplifier pair of 32/1.25, and only the typical row was repeated with the final pair of 48/2 (before it, typical gave a mean step of 0.210 mV and a largest step of 0.221 mV).

| Corner | mean step | smallest step | largest step | offset at trim -16 | offset at trim 15 | decision, 1 mV | current |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.208 mV | 0.197 mV | 0.221 mV | +3.23 mV | -3.23 mV | 1.36 ns | 32 uA |
| ss_100C_1v71 | 0.203 mV | 0.186 mV | 0.209 mV | +3.15 mV | -3.15 mV | 2.04 ns | 27 uA |
| ff_n40C_1v89 | 0.221 mV | 0.213 mV | 0.229 mV | +3.43 mV | -3.43 mV | 0.92 ns | 39 uA |

`q` held its level through the precharge after every decision. With the 0.3 mV residual allowed, the largest step leaves 0.07 mV of margin at ff_n40C_1v89.

The mismatch figures come from `benches/comparator.py`, which reads the comparator through `cmp_mux` with every loop output behind 10 kohm and 1 pF at 1.0 V. In one ngspice run it finds by bisection the threshold at trim zero through the delay pair, through the duty pair in both orders, and at trims -16 and 15 (the step is their difference over 31 codes). It then runs the logic's own search with `zero` asserted (the sign first, then bits 3 to 0, each kept while the decision is 1), and measures the offset left at the code found through the delay pair. Last, it strobes every 112 ns with 1 mV on either side of the trimmed threshold for the decision time and the current. A design run with `--samples N` turns on the kit's mismatch models (seeds 1 to N) in the corner header of `build/corners`. A run takes about 66 CPU seconds.

| Corner | samples | offset mean | offset sigma | largest residual after the search | step | path spread | decision, 1 mV | current |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 10 | -0.25 mV | 0.99 mV | 0.21 mV | 0.205 to 0.214 mV | below 0.004 mV | 1.36 ns | 32 uA |
| ss_100C_1v71 | 3 | -0.72 mV | 1.09 mV | 0.11 mV | 0.201 to 0.205 mV | below 0.004 mV | 2.05 ns | 27 uA |
| ff_n40C_1v89 | 3 | -0.58 mV | 0.90 mV | 0.20 mV | 0.213 to 0.218 mV | below 0.004 mV | 0.92 ns | 39 uA |

Every residual was positive and below the step, as the search leaves it, and the trim codes found ran from -10 to 5 at typical. Through `signoff sim signoff/lane.toml comparator --corner tt_025C_1v80`, without mismatch, the bench gave an offset of -0.10 mV (the half step that a trim of zero leaves), a step of 0.209 mV, a residual of 0.095 mV at trim -1 and 1.35 ns. The path spread is the largest difference between the offsets read through the delay pair, the duty pair and the swapped duty pair, and the bisection resolves 4 uV there. The mux draws no more than 0.015 uA. Three samples give only a rough sigma, so the rows at the extreme corners mainly show the trim and the timing under mismatch.

## Design failures

Each figure below is from a run at tt_025C_1v80 unless it names a corner.

**Latch too slow.** The first cut had a tail switch of 0.6/0.5 and 206 fF on each integration node. With 1 mV of input at 1.1 V common mode the integration nodes fell at 0.16 V/ns, and at the end of the 8 ns strobe the latch nodes still stood at 1.52 and 1.35 V, so `q` had not changed. A 3/0.5 tail and 75 fF brought the decision to 2.0 ns at typical and 2.9 ns at ss_100C_1v71 at the same common mode, with the latch pair still on the inputs.

**Offset of the first sizes.** With the latch pair on the inputs and 16 seeds at 1.1 V, the offset sigma was 1.22 mV with a pair of 24/1 and latch nfets of 4/0.3, 0.97 mV with a pair of 32/1.25, and 0.89 mV with latch nfets of 6/0.5 as well.

**Uneven trim steps.** The trim was tried four times before the present one, at 1.0 V. Attempt 1 was read through the mux at five codes and at the code that the search found, the others with the design bench's sweep over every code.

| Attempt | trim | largest step | smallest step | mean step |
|---|---|---|---|---|
| 1 | weights 1 to 8 on `drain_p`, the sign bit's 16 on `drain_n`, each weight one wider device | 0.28 mV (code -1 to 0) | | 0.246 mV |
| 2 | offset binary on `drain_p` against 16 fixed units, each weight one wider device | 0.279 mV (code -1 to 0) | 0.201 mV | 0.225 mV |
| 3 | as 2, every weight built from one unit cell | 0.236 mV | 0.201 mV | 0.221 mV |
| 4 | as 3 behind the preamplifier, larger unit | 0.264 mV (code -16) | 0.158 mV (code -1 to 0) | 0.226 mV |

A wide device does not hold the same gate capacitance as the same width in unit devices, which made the step at the sign bit's carry larger in attempts 1 and 2. Building the weights from fingers (nf) of one device stopped ngspice, because the BSIM4 parameter check failed for those devices, so the weights are built from unit cells by hierarchy. In attempt 4 the mean capacitance of `drain_p` grew by 31 units over the codes, so the step fell from 0.264 mV at the bottom to 0.201 mV at the top, and the 16 fixed units on a supply line did not match the 16 switched units on a driven line, which left a step of 0.158 mV at the carry. The present trim switches every unit between the two nodes with one driver per line, which keeps the mean capacitance and the line drivers the same at every code.

**Offset sigma behind the first preamplifier.** With a preamplifier pair of 32/1.25 the offset sigma was 1.38 mV over 10 samples at typical (one sample at -3.2 mV), against 1.5 mV allowed and a trim range of about 3.2 mV. A pair of 64/2.5 halved the two largest samples, so the pair dominated. We took 48/2, which gave 0.99 mV over the same 10 seeds in a short bisection at trim zero, as a compromise with the load on the loop filters.

**Offset that changed with the mux path.** With the latch pair on the inputs the strobe's kick made the offset depend on the selected path by up to 2.6 mV, and the trim search left up to 1.6 mV. Wider mux gates and 2 pF on each input brought the spread to 0.08 mV, but would have slowed the loop filters. The preamplifier removed it (below 0.006 mV at both seeds tried). The comparator input mux note has the figures.

