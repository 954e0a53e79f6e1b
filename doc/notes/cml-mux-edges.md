# CML mux: output edges at the slow corner

The 2:1 mux must give output edges below 100 ps (10 to 90 %) at ss_100C_1v71 into the delay line's own input, which is the first stage's follower pair, the tap-0 followers and about 20 fF of wire. The mux testbench now loads the mux with the line itself (today the line half of `analog/delay_core.spice`, its replica idle), biased at 100 uA and tuned near its locked code, instead of 30 fF.

## What failed

With the first-cut mux the full testbench at ss gave 91.5 ps mean and 121.4 ps worst on rising edges and 76.5 ps and 119.5 ps on falling edges with the 30 fF load, and 96.6 ps and 116.4 ps rising with the line as load (34-word run). Every slow edge was a switch from a0 to a1. The edges that switch to a0 took about 70 ps.

Three things add up at ss.

- The tails were starved. The CML clock is high at only 1.165 V at ss, and the clock switches of w = 4 um and 12 um needed about 1 V of gate-source voltage, so every tail node sat near 0.13 V. The selector tail gave 1.13 mA of its 1.5 mA and each latch 0.37 mA of 0.5 mA.
- The selector pair (12 um at up to 1.5 mA) needed more than the latches' 0.32 V of swing to steer fully, so it behaved as a linear buffer and copied every disturbance of its selected input to the output.
- On the edge that selects a1, latch h1 closes and s1 opens, and at ss the two clock phases cross near 0.95 V on that edge, so both clock switches of h1 are weak for a moment. a1 lost 40 % of its swing just as it was selected and the output followed its recovery.

## Attempts

All at ss_100C_1v71 with the delay line as load, 34-word runs, worst rising and falling 10 to 90 % edges.

| Version | Change | Clock edge (ps) | Rise mean / worst (ps) | Fall mean / worst (ps) |
|---|---|---|---|---|
| first cut | | 77 | 96.6 / 116.4 | 74.8 / 106.2 |
| 2 | tails of 0.5 um length, latch clock switches 6 um, selector switches 24 um | 98 | 114.9 / 128.2 | 93.6 / 123.0 |
| 3 | latch built of 0.25 mA units, s0 and h1 three units, selector switches 16 um | 83 | 97.8 / 113.6 | 76.1 / 106.0 |
| 4 | selector pair 28 um, track and hold pairs 3 and 4.5 um a unit | 83 | 96.5 / 101.7 | 85.1 / 100.1 |
| 5 | selector 220 ohm at 1.8 mA, its clock switches 20 um | 86 | 95.5 / 102.1 | 81.4 / 100.3 |
| 6 | s1 a single unit, so it moves later than h1 closes | 85 | 92.7 / 98.3 | 79.6 / 97.7 |
| 7 | h1 four units on 400 ohm | 86 | 91.9 / 96.4 | 80.0 / 96.4 |

Version 2 shows the limit of this fix. The clock buffer drives every clock switch, so wider switches slow the clock and with it every output edge. Version 7 is the design. The wide selector pair steers fully on 0.3 V, and h1 is stiff enough that a1 recovers within the clock edge.

## Results

Full testbench (`benches/blocks/cml_mux_tb.spice`, 70 words of PRBS7, code 15, data phase 400 ps), schematic, no mismatch, version 7, with the first-cut delay line as load.

| Corner | Rise mean / worst (ps) | Fall mean / worst (ps) | Output swing (mVppd) | Mux (mA) | Clock buffer (mA) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 63.0 / 65.6 | 59.9 / 65.4 | 818 | 4.59 | 1.77 |
| ss_100C_1v71 | 88.6 / 96.4 | 80.5 / 96.1 | 857 | 4.05 | 1.66 |

With the delay line of the line part's current design (merged into this branch afterwards) the ss run gave 87.2 / 95.1 ps rising and 79.1 / 94.9 ps falling, 858 mVppd, 117 bits without error.

The mux and its clock buffer draw at most 6.55 mA (ff), inside their 8 mA. Every run counted 117 bits with no error. The slow edges at ss are still the switches to a1 (95 to 96 ps, against about 70 ps to a0), so the margin to 100 ps is small there. Note that the mux's bias diode is now four 5 um by 0.5 um units rather than one 5 um by 0.3 um device, and the bias bench loads ib_mux with the new diode.
| ff_n40C_1v89 | 48.0 / 49.6 | 46.7 / 49.5 | 726 | 4.75 | 1.80 |

## Capture window

`benches/blocks/cml_mux_window.py` swept the data phase from 0 to 900 ps in 100 ps steps (20-word runs) at ss_100C_1v71, with the line as load, for the first cut and for version 7. Both captured every phase without error, and both move to the neighbouring clock cycle between 900 ps and 100 ps (the latency falls by 2 UI at 0 ps), so the window is unchanged at this resolution. Eye height at the mux output rose from 314 mV to 405 mV.

## Eye width of the testbench

`cml_mux_eye.py` swept the sampling phase over one UI for each latency, so an eye that straddled the grid's UI boundary was cut in two and only the larger piece was counted. The 0.60 UI that this testbench printed at ss for the first cut was that piece, since the output crossed near 215 ps on the grid. The phase now runs over two UI and the longest open run counts, capped at one UI. Without noise the output is now open over 1.0 UI (ss), 0.98 UI (tt) and 0.96 UI (ff) of the 10 ps grid.

## With the mirrored-edge clock buffer and the rising-edge capture

The testbench now places the data 130 ps after the clock edge, where mux4to2 puts it in the lane (see the note on the capture edge). At ss_100C_1v71 (code 15, delay line as load, 70 words, schematic, nominal) every slow output edge was made on the falling edge of `ckp`, whichever latch it selected. That edge crossed lower than the rising one, so the selector's tail sat lower at the crossing, as in the first cut.

| Clock buffer | Capture edge | Rise mean / worst (ps) | Fall mean / worst (ps) | Worst on the rising / falling `ckp` edge (ps) | `ckp` crossing level, rising / falling (V) |
|---|---|---|---|---|---|
| first | rising | 76.2 / 102.5 | 86.6 / 102.6 | 68.4 / 102.6 | |
| mirrored edges | falling | 96.8 / 104.7 | 90.0 / 104.3 | 82.2 / 104.7 | |
| mirrored edges | rising | 87.3 / 111.6 | 97.0 / 111.3 | 79.1 / 111.6 | 0.993 / 0.922 |
| mirrored edges, complement inverter 15 % wider | rising | 92.6 / 98.3 | 94.2 / 98.1 | 91.7 / 98.2 | 0.951 / 0.953 |

Every run counted 117 bits without error. The two split paths of `clk_cml` are not identical and the keepers do not align them fully, so at ss the pair gates crossed at 0.84 V on one edge and 1.01 V on the other (a clock-only deck with 60 fF on the mux output), and the CML clock at 0.993 / 0.922 V. With equal split inverters and the first level shift the slowest edges at ss were 111.6 ps rising and 111.3 ps falling, over the 100 ps line, while the lane's eye at ss stayed open (156.7 mV and 0.859 UI, see the note on the capture edge).

### Not in the lane: a wider complement inverter

A complement inverter 50 % wider swapped the crossing levels (0.887 / 1.010 V), 25 % wider left 0.928 / 0.972 V and 15 % wider balanced them (0.950 / 0.953 V), which gave the last row of the table. The same 15 % left 24 mV between the two levels at tt and 48 mV at ff, where the selector tail has 0.36 V and 0.58 V at the crossing. At ff, though, the duty bench (`signoff sim -j 1 --samples 0 signoff/lane.toml duty --corner ff_n40C_1v89`, schematic, nominal) held code 26 + 1/2 instead of 25 + 1/2 and read 22.25 ps of UI mismatch at the pad (raw 102.91 ps, step 3.413 ps, range 102.62 ps, no polarity error, 236 CPU s), most likely because the unequal edges at ff move the clock's mean against its crossings. The balance that the edges want at ss is not the one that the duty sense wants at ff, so a fix has to act on one corner's cause without moving the other. Two ways were left: a selector tail with more headroom at ss (a larger clock switch loads the buffer, see version 2), or split paths that match over the corners instead of a width trimmed at one of them. The first was tried below and not kept.

## Not in the lane: a higher clock common mode

The selector's clock switches take their gate drive from the CML clock, so at the low crossing their sources, and with them the selector tail, sit low. We tried raising the clock's common mode rather than trimming the split paths. A shared load resistor in `clk_cml` of about 250 ohm (l = 1.0 um) instead of 310 ohm (l = 1.48 um) lifts both crossings by about 95 mV at ss. The 68 mV between the rising and falling crossings is still there and the slowest edges are still made on the falling edge of `ckp`, but the selector tail keeps enough headroom there. The clock switches and the split paths are unchanged, so the buffer's load and its edge timing stay as they were.

The table is from the testbench at ss_100C_1v71 (code 15, 70 words, delay line as load, schematic with estimated wire loads, nominal). The resistances come from a straight line through the kit model's 310 and 375 ohm at the old lengths, heads included.

| Level shift | Rise mean / worst (ps) | Fall mean / worst (ps) | Worst on the rising / falling `ckp` edge (ps) | `ckp` crossing level, rising / falling (V) | Selector tail minimum (V) | CPU (s) |
|---|---|---|---|---|---|---|
| 310 ohm, l = 1.48 um | 87.3 / 111.6 | 97.0 / 111.3 | 79.1 / 111.6 | 0.993 / 0.922 | | |
| 250 ohm, l = 1.0 um | 78.5 / 91.6 | 83.6 / 91.4 | 74.5 / 91.6 | 1.087 / 1.019 | 0.197 | 582 |
| 205 ohm, l = 0.6 um | 76.0 / 84.8 | 79.4 / 84.9 | 73.8 / 84.9 | 1.170 / 1.106 | 0.256 | 587 |

Both runs counted 117 bits without error. We ran 250 ohm further, because the clock's common mode is also the input common mode of the duty sense and of the mux's clock switches, and the 205 ohm version ran in the testbench only.

With 250 ohm at every corner (schematic with estimated wire loads, nominal):

| Figure | tt_025C_1v80 | ss_100C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| testbench rise mean / worst (ps) | 61.0 / 65.0 | 78.5 / 91.6 | 46.6 / 47.8 |
| testbench fall mean / worst (ps) | 62.5 / 65.1 | 83.6 / 91.4 | 47.0 / 48.2 |
| testbench `ckp` crossing, rising / falling (V) | 1.236 / 1.209 | 1.087 / 1.019 | 1.419 / 1.427 |
| testbench swing (mVppd), errors in 117 bits | 826, 0 | 897, 0 | 719, 0 |
| mux / clock buffer current (mA) | 4.57 / 1.78 | 4.24 / 1.70 | 4.72 / 1.81 |
| testbench CPU (s) | 414 | 582 | 404 |
| duty bench, delay and duty codes held | 42 + 1/2, 27 + 1/2 | 36 + 1/2, 28 + 1/2 | 43, 25 + 1/2 |
| duty bench, ui_mismatch_ps | 1.18 | 2.35 | 9.22 |
| duty bench, ui_mismatch_raw_ps | 62.34 | 23.48 | 109.30 |
| duty bench, step / range (ps) | 3.850 / 114.64 | 3.953 / 118.40 | 3.408 / 102.62 |
| duty bench, polarity errors, CPU (s) | 0, 162 | 0, 222 | 0, 277 |
| hand-off codes | dll 42, dcc 27 + 1/2 | dll 37, dcc 28 + 1/2 | dll 43, dcc 25 + 1/2 |
| hand-off setup / hold, worst lane (ps) | 468.3 / 488.7 | 593.6 / 368.6 | 369.5 / 582.3 |
| hand-off errors in 63 bits, CPU (s) | 0, 287 | 0, 238 | 0, 277 |

The duty bench is `signoff sim -j 1 --samples 0 signoff/lane.toml duty --corner ...` and ran to its end at tt this time. The hand-off bench is `benches/blocks/cml_mux_handoff.py` at the duty bench's held codes. Its margins are those of the old level shift to within 1 ps, and the capture edge still sits 690, 873 and 549 ps after the ck500 crossing (tt, ss, ff).

At ff the duty loop held the same code as before, but the pad read 9.22 ps of UI mismatch instead of 4.99 ps. It is inside the 12 ps limit with less margin than before. We have not found the cause. Note that the clock now crosses at 1.42 V at ff, so the duty sense's outputs, which follow its mean and are lifted by their pull-ups, should sit at or above the top of the comparator's 0.9 to 1.4 V. We did not measure them, but that is the first place to look.

The duty bench then moved its pad read to 3.5 to 7.5 ns, after the wrong bit that the capture
latches' metastable start sends at tt (see the note on the capture edge). In the sign-off run of a
clean clone with the 250 ohm level shift and that read, ui_mismatch was 2.02, 2.60 and 13.46 ps at
tt, ss and ff, so ff missed the 12 ps limit, while the lane carried 0 errors in 127 bits at every
corner (eyes 143.6, 158.5 and 131.2 mV). The lane keeps the 310 ohm level shift, which gave 0.23,
5.82 and 8.10 ps in the sign-off run of the same read, and its slowest mux edges at ss stay at
111.6 ps. The read window alone moved the ff figure by 4 ps (9.22 ps with the read ending at
6.5 ns, 13.46 ps ending at 7.5 ns), so the pad has not settled as well at ff as the bench assumes.
