# Delay core: four varactor fingers a side, and what a transient of the block costs

CI on the redrawn block (commit 61271ac) did not finish within its 120 minutes on an 8-core
machine. The benches that print their CPU had read 2545 to 3079 CPU s a lane run, 1703 to 2365 a
nominal line run and 1612 to 2107 a duty run in the rehearsal of a5acb74, against 2193 to 2440,
843 to 964 and 1156 to 1241 in the CI run of 492e44b.

## Where a transient of the block goes

Scratch runs of the line bench's delay-loop deck at tt_025C_1v80 (nominal, extracted block of
61271ac, 30 ns from the operating point with a chop edge at 10 ns, one ngspice thread, four runs
at a time on this machine, with the sign-off's own `.spiceinit`):

| Deck | Equations | Fill-in | Device load (s) | Factor (s) | Whole run (CPU s) |
|---|---|---|---|---|---|
| as extracted, 96 varactor fingers of 5 um | 3861 | 15,706 | 36.1 | 21.9 | 76.5 |
| 48 fingers of 10 um (this drawing) | 3717 | 6,886 | 26.3 | 9.4 | 47.8 |
| 24 fingers of 20 um | 3645 | 3,952 | 21.0 | 6.3 | 36.1 |
| each stage side's fingers as one instance with the kit's `vm` | 3609 | 3,036 | 21.1 | 6.5 | 36.2 |

Every run took the same 1030 time points and 3774 to 3780 iterations. The kit models a varactor
finger as a subcircuit with a charge source and a bias-dependent series resistor, both given by
expressions, and its internal node. Each finger adds three equations, and the default solver's
ordering fills in far more around them than around the MOS devices: with the 96 fingers it spends
more time factoring than the device loads take without them. The same deck ran in 49 CPU s
without the sign-off's `ngbehavior=hsa`, with the same iterations, so the kit's compatibility mode
costs about 1.6 times; the benches keep the sign-off's set-up.

The `vm` instance is what the kit offers for fingers in parallel (it scales the charge, the
resistor and the mismatch draw), but the sign-off's match reads only `m` as a multiplier and
refused that netlist (`xs1/xcvp1 is cap_var_lvt W=40 L=0.5 in the schematic and W=5 L=0.5 in the
layout`). With `m`, the kit's mismatch parameters are drawn once for the whole instance, so the
eight fingers would move together and the varactor's share of the replica-to-line difference would
be overstated by the square root of eight. KLU would cut the factor time as well (31.8 CPU s for
the 96-finger deck without the compatibility mode), but under it the plant's pin transients stopped
at their first time points in every run at tt, ss and ff, with or without a 1e-15 gmin (note on
the plant under KLU).

## The drawing

The stage keeps the varactor's area and draws it as four fingers of 10 x 0.5 um a side instead of
eight of 5 x 0.5 um. The kit's model gives, for one side at 1 GHz (AC runs of the bare fingers at
tt_025C_1v80):

| Gate to well (V) | Eight 5 um fingers: C (fF), Q | Four 10 um fingers: C (fF), Q | Two 20 um fingers: C (fF), Q |
|---|---|---|---|
| -0.6 | 34.1, 154 | 30.3, 80 | 28.4, 32 |
| 0.0 | 38.9, 113 | 35.1, 63 | 33.2, 27 |
| 0.3 | 113.5, 7.5 | 108.5, 6.1 | 103.4, 4.1 |
| 0.6 | 169.4, 10.2 | 163.7, 7.2 | 154.9, 4.0 |

Fewer finger ends take 4 fF off the bottom of the range and 6 fF off the top. Two fingers would
have halved the Q in the transition, where the loop locks, so the stage takes four. The layout
script draws the fingers from the schematic's count and width, so the block keeps its outline
(434.2 x 126.8 um), LVS matches, and Magic's licon.16 now falls on 8 fingers in the stage and 48 in
the block.

## Results

Core bench on the extraction (`signoff run signoff/delay_core.toml`), eight fingers against four:

| Corner | flatness_extracted (dB) | vtune at the replica's quadrature (V) | replica-to-line difference (ps) |
|---|---|---|---|
| tt_025C_1v80 | 0.708, 0.727 | 1.2773, 1.2658 | 1.93, 1.93 |
| ss_100C_1v71 | 0.993, 1.120 | 1.1293, 1.1023 | 2.61, 2.61 |
| ff_n40C_1v89 | 0.596, 0.370 | 1.4698, 1.4592 | 1.42, 1.42 |

Benches through `signoff sim` on the four-finger block, nominal, one run a corner with up to
eight on this machine at once, against the CI rehearsal of a5acb74 (eight fingers, where every
delay-loop plant first failed under KLU and ran again, 200 to 570 CPU s a run that the decks no
longer spend):

| Bench, corner | Figures, eight fingers (a5acb74) | Figures, four fingers | CPU s, eight / four |
|---|---|---|---|
| line, tt_025C_1v80 | 495.82 ps, 0.875 dB, held 30 | 497.88 ps, 0.613 dB, held 33.5 | 2365 / 1498 (held-code points 1654 / 1113) |
| line, ss_100C_1v71 | 499.10 ps, 1.128 dB, held 21.5 | 498.47 ps, 0.975 dB, held 28.5 | 1703 / 1292 |
| line, ff_n40C_1v89 | 500.52 ps, 0.643 dB, held 26.5 | 501.89 ps, 0.398 dB, held 30 | 2029 / 1438 |
| duty, tt_025C_1v80 | ui_mismatch 0.02 ps | 0.98 ps | 1909 / 1365 |
| lane, ss_100C_1v71 | 167.3 mV, 0.8125 UI, 0 errors | 167.2 mV, 0.8125 UI, 0 errors | 2545 / 2131 (transient 1287 / 1311) |
| plant, tt_025C_1v80 | | delay loop 0.078 codes | 2521 / 1472 |
| model, tt_025C_1v80 | not reached | cold training 14.4 us, wake 14.5 us | 873 |

The line figures are `delay_two_stage`, `gain_flatness` and the held delay code, each held-code
and polarity check read 0, and the loop locks nearer the middle of the DAC at ss (28.5 against
21.5). The lane's own transient runs on KLU and holds the whole lane, so it gains least.
