# StrongARM comparator and its offset trim

`strongarm` is a static preamplifier followed by a clocked StrongARM latch and an SR latch. The preamplifier is an nfet_01v8 pair, 48/2, with 40 kohm res_high_po loads and a 20 uA tail mirrored from a resistor reference, so its gain and its output common mode do not follow the input common mode (with the earlier 32/1.25 pair the gain was 6.1 to 9.0 and the output common mode 1.36 to 1.51 V over the three corners, and the gain moved by 4 % from 0.9 to 1.2 V of input). While `clk` is low, four pfets precharge both integration nodes (`drain_p`, `drain_n`) and both latch nodes to the supply, so no decision leaves a memory in the next. When `clk` rises, a weak tail switch starts the latch's input pair, which discharges the integration nodes (75 fF of MIM each, besides the devices). Once a node has fallen by a threshold, the cross-coupled latch takes over and one latch node falls to ground. The SR latch takes the decision from the latch nodes through two inverters and holds it while the next precharge runs, so `q` is a full CMOS level from one decision to the next. The output is 1 when v(inp) - v(inn) plus the offset is positive.

| Port | Dir | Meaning |
|---|---|---|
| inp, inn | in | comparator inputs from `cmp_mux` |
| clk | in | strobe `cmp_clk`, decision on the rising edge, high for one 8 ns cycle |
| trim0 ... trim4 | in | offset trim, two's complement, trim4 the sign; a higher trim lowers the offset |
| trim_half | in | half a trim step more, below trim0 |
| q | out | decision, held between strobes |
| vdd, vss | supply | 1.8 V |

## Why a preamplifier

The latch's input pair draws its channel charge, about 100 fC, from its gates at every strobe. When the latch pair sat directly on the inputs, that kick pulled them down by 95 mV, and their recovery through the mux gates and the loop filters made the offset depend on the selected path by up to 2.6 mV. The comparator input mux note has the attempts. The preamplifier's gates carry a fixed charge, so the mux and the loop filters now see a constant capacitance (about 0.6 pF by the gate area) and no kick. The latch kicks the preamplifier's outputs instead, where 100 fF on each output takes it. The preamplifier also divides the latch's own mismatch by its gain, so the offset comes mostly from the preamplifier pair (96 um2 of gate each, 0.5 mV of threshold mismatch between the two by the kit's matching constant).

## Trim

The trim adds capacitance to one integration node, which slows that node and so acts like an input offset. Each unit is an nfet 0.42/0.29 whose gate is on an integration node and whose source and drain are on a bit line. When the line is low, the channel is inverted and the unit adds its whole gate capacitance, and when the line is high the unit is off. The trim is one six-bit ladder whose lowest bit is `trim_half` and whose upper five bits are the signed code. Bit k of the ladder has 2^k units on each node, driven by a line and its complement, so each bit moves its units from one node to the other and 63 units are always on. The mean capacitance of the two nodes, which sets the step, is then the same at every code, a code step moves two units and the half step moves one. The sign bit's sense is turned, so `drain_p` holds 2 trim + half + 32 units (offset binary) and `drain_n` the other 31 minus that. Every weight is built from the same unit cell.

At a trim of zero `drain_p` would carry one unit more that is on and `drain_n` one more that is off. An off unit still loads its node through its overlap, so both counts matter, and one unit held on at `drain_n` and one held off at `drain_p` balance them. For example, a trim of 3 with the half step set puts 39 switched units on `drain_p` and 24 on `drain_n`, and lowers the offset by 3.5 steps.

The logic searches the code from the sign bit down and then tries the half step on top of the code found, keeping each trial while the decision is 1. A one-bit search leaves between zero and one whole step of positive offset, so with the five bits alone a 0.5 mV step would leave up to 0.5 mV. The sixth decision takes the half step when the offset left is larger than it, so what remains is at most the larger of the half step and the step less the half step, 0.27 mV at the most at every corner. The 0.3 mV allowed after the trim is then held with a step near 0.5 mV, which spans about +8 to -7.7 mV, more than five times the 1.5 mV offset sigma allowed. Because the step is set at the latch, behind the preamplifier, it does not follow the input common mode, and the preamplifier's gain and the latch's own sensitivity move in opposite directions over the corners.

## Input common mode

The comparator decides within 1.6 ns at typical for any input common mode from 0.8 to 1.5 V, and the decision time moves by less than 0.02 ns over that range, because the preamplifier's tail is a current source and its output common mode is set by the supply. The trim step moves with the preamplifier's gain. The gilbert and duty_sense outputs sit near 0.9 to 1.05 V. The characterisation runs at 1.0 V. The mux gates were checked from 0.9 to 1.4 V.

## Results

The design bench `benches/blocks/strongarm_tb.spice` drives the comparator without mismatch from two 10 kohm and 1 pF sources and loads `q` with the logic's synchroniser flop. It finds the threshold at every trim code by bisection, then the threshold with the half step set at trims -16, 0 and 15, and then strobes every 112 ns (the logic's shortest decision interval) with the input 1 mV on either side of the threshold at six common modes from 0.8 to 1.5 V. The decision time runs from `clk` at half supply to `q` at half supply, from the opposite state, and is the slower edge. The current is the mean over two decisions, and most of it is the static current of the preamplifier and its bias. The deck was run at the other corners by replacing its header line. It took 465 CPU seconds at tt_025C_1v80, 500 at ss_100C_1v71 and 598 at ff_n40C_1v89.

| Corner | mean step | smallest step | largest step | half step | offset at trim -16 | offset at trim 15 | offset at trim 0 | decision, 1 mV | current |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.498 mV | 0.436 mV | 0.514 mV | 0.244 to 0.252 mV | +7.97 mV | -7.47 mV | +0.03 mV | 1.53 ns | 32 to 33 uA |
| ss_100C_1v71 | 0.497 mV | 0.440 mV | 0.510 mV | 0.244 to 0.248 mV | +7.95 mV | -7.45 mV | +0.03 mV | 2.28 ns | 27 to 29 uA |
| ff_n40C_1v89 | 0.505 mV | 0.432 mV | 0.518 mV | 0.248 to 0.260 mV | +8.09 mV | -7.58 mV | +0.04 mV | 1.03 ns | 38 to 40 uA |

`q` held its level through the precharge after every decision. The smallest step is at every corner the sign bit's carry from trim -1 to 0, 12 to 15 % below the mean, where the 32 units of the sign bit swap with the 30 units of the lower bits. The next smallest was 0.482 mV (trim 7 to 8). A small step does not raise the residual. The search leaves at most the larger of the half step and a step less the half step, which is 0.27 mV at ff_n40C_1v89 (0.518 - 0.248 mV), against 0.3 mV allowed. With the half step set the trim reaches -7.7 mV at typical.

The mismatch figures come from `benches/comparator.py`, which reads the comparator through `cmp_mux` with every loop output behind 10 kohm and 1 pF at 1.0 V. In one ngspice run it finds by bisection the threshold at trim zero through the delay pair, at trims -16 and 15 (the step is their difference over 31 codes), at trim zero with the half step, and at trim zero through the duty pair in both orders. It then runs the logic's own search with `zero` asserted (the sign first, then bits 3 to 0, then the half step, each kept while the decision is 1), and measures the offset left at the trim found through the delay pair. Last, it strobes every 112 ns with 1 mV on either side of the trimmed threshold for the decision time and the current. A design run with `--samples N` turns on the kit's mismatch models (seeds 1 to N) in the corner header of `build/corners`. Each search strobes once at 0.5 ns and reads `q` at 5.5 ns, which leaves more than twice the slowest decision for inputs within microvolts of the threshold. The thresholds read at 5.5 ns and at 10 ns agreed within the bisection's resolution at tt_025C_1v80 and ss_100C_1v71, checked with the trim of attempt 7 below, whose decision was 0.1 ns faster.

| Corner | samples | offset mean | offset sigma | largest residual after the search | step | half step | path spread | decision, 1 mV | current |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 10 | -0.12 mV | 0.98 mV | 0.23 mV | 0.488 to 0.512 mV | 0.240 to 0.264 mV | below 0.008 mV | 1.54 ns | 33 uA |
| ss_100C_1v71 | 3 | -0.58 mV | 1.08 mV | 0.18 mV | 0.489 to 0.500 mV | 0.240 to 0.245 mV | below 0.004 mV | 2.29 ns | 28 uA |
| ff_n40C_1v89 | 3 | -0.42 mV | 0.90 mV | 0.22 mV | 0.496 to 0.509 mV | 0.250 to 0.262 mV | below 0.004 mV | 1.04 ns | 40 uA |

Every residual was positive and below the half step, as the search leaves it. At typical the trims found ran from -4 to 2, and four of the ten samples kept the half step. The path spread is the largest difference between the offsets read through the delay pair, the duty pair and the swapped duty pair, and the bisection resolves 4 uV there. Without mismatch at typical the bench gave an offset of +0.03 mV, a step of 0.498 mV, a half step of 0.235 mV (the design bench's 0.244 mV, within the 9 uV that this bisection resolves on each of its two thresholds), trim 0 without the half step, a residual of 0.034 mV and 1.53 ns. The mux draws no more than 0.015 uA. Three samples give only a rough sigma, so the rows at the extreme corners mainly show the trim and the timing under mismatch. These are from the schematic with estimated wire loads, as is every figure in this note.

The model, line, duty and lane benches take the offset, the step, the half step and the decision time through `characterise()`, which runs the first four bisections and then three timing strobes at trim zero. In the model bench at tt_025C_1v80 it gave an offset of +0.03 mV, a step of 0.498 mV and a half step of 0.235 mV, and training ended ready in 13.24 us with trim 0 and no half step. Its search strobes run with a 100 ps step limit, which gave the same thresholds to the last bit as 50 ps and saves a fifth of the time (31.7 CPU seconds at 50 ps). The mismatch rows above were run at 50 ps.

Each search strobe is a transient from its own operating point and costs about 0.4 CPU s whatever its length (reading `q` at 3.0 ns instead of 5.5 ns saved nothing that a scratch run on a loaded machine could show), so the count of strobes sets the deck's CPU. The bisections now take 10 strobes at trim zero, 5 at each end of the trim and 5 with the half step, 25 against 30. They leave each threshold within 12 uV at trim zero, 38 uV at the ends (2.4 uV on the step over 31 codes) and 5 uV with the half step, so the half step is known within about 17 uV. The deck takes only the synchroniser flop from the kit's cell library, which saved 1.4 s of its load.

The training harness waits the decision time before it answers `cmp_q`, so the plant's wait is the one measured at the corner and in the sample. The delay runs from `clk` at half supply to `q` at half supply, read from the waves in Python for both edges (the first strobe must leave `q` low, the second raise it and the third lower it, each while its strobe is high), and the slower edge is taken. The time is rounded to 1 ps for the harness, which Icarus runs in 1 ps steps and which refuses a wait between them. The inputs settle with about 10 ns after each 1 mV step, and each strobe kicks them by about a millivolt, so strobes closer together read a slower decision. Scratch runs of the timing strobes alone on the comparator's cells, nominal, at the threshold of trim zero:

| Strobes apart, step limit | tt_025C_1v80 (ns) | ss_100C_1v71 (ns) |
|---|---|---|
| 112 ns, 50 ps | 1.531 | 2.277 |
| 56 ns, 100 ps | 1.544 | 2.352 |
| 48 ns, 100 ps | 1.553 | 2.377 |
| 40 ns, 100 ps | 1.580 | 2.441 |
| 36 ns, 100 ps | 1.613 | 2.527 |

The timing strobes of both `characterise()` and the full run now come 40 ns apart, which reads the decision at most 0.16 ns slow, on the side where the harness waits longer. The full run gives the current at the logic's shortest decision interval, 112 ns: the current between strobes (the last 4 ns before the third strobe) and the charge of two strobe periods above it, spread over two such intervals.

`characterise()` before and after, scratch runs of both versions side by side on the line bench's headers and cells (nominal, with the sign-off's ngspice settings), on a machine that ran other simulations beside them:

| Corner | Offset (uV) | Step (uV) | Half step (uV) | Decision (ns) | CPU s |
|---|---|---|---|---|---|
| tt_025C_1v80 before | 29.3 | 497.6 | 234.7 | 1.544 | 40.4 |
| tt_025C_1v80 after | 35.2 | 500.0 | 245.3 | 1.573 | 32.0 |
| ss_100C_1v71 before | 29.3 | 497.0 | 243.8 | 2.345 | 39.9 |
| ss_100C_1v71 after | 35.2 | 495.2 | 252.3 | 2.409 | 32.1 |
| ff_n40C_1v89 before | 41.0 | 506.1 | 248.3 | 1.012 | 44.3 |
| ff_n40C_1v89 after | 35.2 | 504.8 | 247.7 | 1.046 | 40.8 |

An earlier pair at tt, on a lighter load and without the sign-off's ngspice settings, took 17.6 and 19.7 CPU s before and 13.7 and 14.4 s after with the same figures. The full design run at tt gave 33.15 uA against 33.15 uA before (decision 1.596 ns against 1.528 ns, residual 0.030 mV against 0.034 mV).

## Design failures

Each figure below is from a run at tt_025C_1v80 unless it names a corner.

**Latch too slow.** The first cut had a tail switch of 0.6/0.5 and 206 fF on each integration node. With 1 mV of input at 1.1 V common mode the integration nodes fell at 0.16 V/ns, and at the end of the 8 ns strobe the latch nodes still stood at 1.52 and 1.35 V, so `q` had not changed. A 3/0.5 tail and 75 fF brought the decision to 2.0 ns at typical and 2.9 ns at ss_100C_1v71 at the same common mode, with the latch pair still on the inputs.

**Offset of the first sizes.** With the latch pair on the inputs and 16 seeds at 1.1 V, the offset sigma was 1.22 mV with a pair of 24/1 and latch nfets of 4/0.3, 0.97 mV with a pair of 32/1.25, and 0.89 mV with latch nfets of 6/0.5 as well.

**Uneven trim steps.** The trim was tried four times before the scheme kept now (attempt 5), at 1.0 V. Attempt 1 was read through the mux at five codes and at the code that the search found, the others with the design bench's sweep over every code.

| Attempt | trim | largest step | smallest step | mean step |
|---|---|---|---|---|
| 1 | weights 1 to 8 on `drain_p`, the sign bit's 16 on `drain_n`, each weight one wider device | 0.28 mV (code -1 to 0) | | 0.246 mV |
| 2 | offset binary on `drain_p` against 16 fixed units, each weight one wider device | 0.279 mV (code -1 to 0) | 0.201 mV | 0.225 mV |
| 3 | as 2, every weight built from one unit cell | 0.236 mV | 0.201 mV | 0.221 mV |
| 4 | as 3 behind the preamplifier, larger unit | 0.264 mV (code -16) | 0.158 mV (code -1 to 0) | 0.226 mV |

A wide device does not hold the same gate capacitance as the same width in unit devices, which made the step at the sign bit's carry larger in attempts 1 and 2. Building the weights from fingers (nf) of one device stopped ngspice, because the BSIM4 parameter check failed for those devices, so the weights are built from unit cells by hierarchy. In attempt 4 the mean capacitance of `drain_p` grew by 31 units over the codes, so the step fell from 0.264 mV at the bottom to 0.201 mV at the top, and the 16 fixed units on a supply line did not match the 16 switched units on a driven line, which left a step of 0.158 mV at the carry. Attempt 5 switched every unit between the two nodes with one driver per line, which kept the mean capacitance and the line drivers the same at every code. With units of 0.42/0.21 the design bench gave steps of 0.197 to 0.221 mV at typical (mean 0.208 mV), 0.186 to 0.209 mV at ss_100C_1v71 and 0.213 to 0.229 mV at ff_n40C_1v89. The present trim keeps that scheme.

**Residual and range of the five-bit trim.** With the five bits alone and a step of 0.21 mV, the search left at most 0.21 mV but the trim spanned only +3.23 to -3.23 mV at typical, short of the 4.5 mV case of the logic bench. A step of 0.5 mV spans enough, but a one-bit search leaves up to a whole step, and 0.50 mV left let the high duty phase reach code 31 in that case (the note Duty loop rail after the comparator trim has the figures). A half step below the code holds both. It was tried three times. The figures of attempts 6 to 8 come from a short bisection of the comparator alone behind the design bench's sources, nominal, at trims -16, 0 and 15 (with the half step at trim zero only in attempt 6), and those of attempt 7 also from the design bench at typical. The design bench's figures of attempt 8 are in the results above.

| Attempt | half step | unit | step (tt, ss, ff) | half step | offset at trim zero |
|---|---|---|---|---|---|
| 6 | one unit on `drain_n`, on while `trim_half` is low | 0.42/0.5 | 0.494, 0.488, 0.508 mV | 0.254 mV (tt, at trim zero) | +0.13 mV at all three corners |
| 7 | as 6, with one unit held off at `drain_p` | 0.42/0.5 | 0.493 mV mean, 0.439 to 0.506 mV (tt, design bench) | 0.209 mV at trim -16, 0.248 at 0, 0.295 at 15 (tt) | +0.03 mV |
| 8 (present) | lowest bit of a six-bit ladder, one unit moved between the nodes | 0.42/0.29 | 0.498, 0.497, 0.505 mV | 0.244 to 0.259 mV at trims -16, 0 and 15, every corner | +0.03 mV (tt, ss), +0.04 mV (ff) |

In attempt 6 the off units did not balance at trim zero (16 on `drain_n` against 15 on `drain_p`), and an off unit still loads its node through its overlap. In attempt 7 the half-step unit changed one node's capacitance alone, so its effect followed that node's capacitance, which moves with the code (the half step rose by 41 % from trim -16 to 15). A code step moves a unit between the nodes, and the two nodes' changes cancel to first order, which is why the code steps stayed even. With 0.295 mV of half step at trim 15 the search could leave up to 0.295 mV, too close to 0.3 mV, and more at ff. Attempt 8 moves the half step between the nodes like every other bit, with units of half the switched capacitance. Units of 0.42/0.25 gave a step of 0.433 mV and 0.42/0.28 gave 0.482 mV at typical in the same short bisection, and 0.42/0.29 was taken.

**Offset sigma behind the first preamplifier.** With a preamplifier pair of 32/1.25 the offset sigma was 1.38 mV over 10 samples at typical (one sample at -3.2 mV), against 1.5 mV allowed and a trim range of about 3.2 mV. A pair of 64/2.5 halved the two largest samples, so the pair dominated. We took 48/2, which gave 0.99 mV over the same 10 seeds in a short bisection at trim zero, as a compromise with the load on the loop filters.

**Offset that changed with the mux path.** With the latch pair on the inputs the strobe's kick made the offset depend on the selected path by up to 2.6 mV, and the trim search left up to 1.6 mV. Wider mux gates and 2 pF on each input brought the spread to 0.08 mV, but would have slowed the loop filters. The preamplifier removed it (below 0.006 mV at both seeds tried). The comparator input mux note has the figures.

