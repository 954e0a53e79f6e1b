# Bias: output accuracy and the new outputs

The first bias block mirrored the 100 uA reference through an nmos diode into a pmos diode, and every output was a plain pfet_01v8 of 40 um by 1 um. The error of such a mirror follows the drain voltage, and the outputs run into consumer diodes between 0.74 V and 0.99 V while the pmos diode sits at its own Vsg of 1.2 V at ss_100C_1v71. The design review (finding L4) gives 95.2 to 96.1 uA into the consumers and a driver at 15.1 mA. Our own design bench, with copies of the consumers' diodes as loads and the header tool's models, read 99.2 to 100.8 uA on the reference outputs and 97.3 uA on the line output at ff_n40C_1v89, so we did not reproduce the review's figure. The driver tail with that bias was 15.79 mA (tt), 15.47 mA (ss) and 16.05 mA (ff), and that error is in the driver's own mirror, whose tails run at a lower drain voltage than their diode.

## Design

Both halves of the reference are now self-biased cascodes. The bench current flows through a 2.8 kohm res_high_po between the cascode gates and the mirror gates, so the 0.28 V across it holds every mirror device at the same drain voltage whatever the load. The pmos side had to move to pfet_01v8_lvt, because the pmos Vsg, the 0.3 V drop and the nmos cascode do not fit in 1.71 V with the standard device at ss. The constant-gm cell got the same self-biased cascode on its pmos side, so ib_line, ib_rep and the common-mode replica copy the cell exactly. With the cascode and the old 4.99 um resistor the cell gave 110 uA at typical, so the resistor was lengthened to 5.28 um.

Note that the iref pin now sits at 1.12 to 1.25 V instead of 0.83 V, because it is the cascode gate.

The new outputs ib_rep (constant-gm, for the replica), ib_ref, ib_mult and ib_dcc (reference mirror) are 100 uA each. Until the reference buffer, the multiplier and the duty corrector fix their own bias diodes, the design bench loads those three with the stage diode (nfet_01v8, 8 um by 0.5 um), and a compliance sweep moves one output from 0.3 V below to 0.3 V above its diode.

## Results

From `benches/blocks/bias_tb.spice` with each corner's header, schematic, no mismatch. Every reference output is within 0.71 % of 100 uA at all three corners, against the 2 % that the plan asks.

| Output (uA) | tt_025C_1v80 | ss_100C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| ib_clk | 100.25 | 99.96 | 100.53 |
| ib_mux (the mux's new diode) | 100.41 | 100.14 | 100.70 |
| ib_pre, ib_main, ib_post | 100.42 | 100.14 | 100.70 |
| ib_drv | 100.09 | 99.68 | 100.41 |
| ib_dac (the DAC's diode of 50 units) | 100.41 | 100.14 | 100.70 |
| ib_ref, ib_mult, ib_dcc | 100.29 | 100.00 | 100.58 |
| ib_line, ib_rep (constant-gm) | 100.07 | 101.49 | 96.61 |
| ib_mult over the compliance sweep | 99.68 to 100.72 | 98.80 to 100.39 | 99.96 to 101.06 |
| ib_rep over the compliance sweep | 99.46 to 100.50 | 100.23 to 101.88 | 95.99 to 97.10 |
| vcm (V) | 1.400 | 1.241 | 1.559 |

The constant-gm outputs are set to 100 uA at typical and then follow the cell, which is their purpose: the current goes as 1/R squared over the mobility, so gm times R of the stages holds. At ff they deliver 96.6 uA, 3.4 % below 100 uA. ib_line and ib_rep agree with each other exactly on the schematic.

## Start-up

The bench starts a transient from an operating point with the cell held in its zero-current state (both pmos gates at vdd, the nmos gate at 0 V) and then releases it. With the start-up device the line output reaches 99.9 uA (tt), 101.7 uA (ss) and 96.0 uA (ff) within 4 us. With the start-up device removed, on a scratch copy at ss, it stays at 1 nA, so the test does see a cell that cannot start.

## Driver launch

With the new bias the driver bench launches 788 mVppd (tt), 842 mVppd (ss) and 735 mVppd (ff) in preset P0 into its 100 ohm load. The spread is the resistor corner of the 50 ohm loads against a fixed 16 mA, about 42 ohm at ff and 60 ohm at ss, and the 3.3 % low tail current at ss from the driver's own mirror. A perfect 16 mA would give about 870 mVppd at ss, so correcting that mirror moves ss further from 800 mVppd.
