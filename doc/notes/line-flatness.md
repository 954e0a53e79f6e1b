# Delay line: gain flatness

The four-stage gain from t0 to t4 must stay within 1.5 dB from 50 MHz to 1 GHz at the locked code. In the first cut it drooped 6.7 dB (tt), 7.0 dB (ss) and 5.1 dB (ff). The stage now cancels its own drain parasitic with a negative capacitance, and the line is flat within 0.53 to 0.85 dB at the three corners.

## How the stage balances

Each stage is Rd (s Ct a_c - Gm a_g) / (1 + s Rd (Ct + Cp)). At low frequency its gain is Gm Rd a_g, set by the degeneration. Above the all-pass pole it is a_c Ct / (Ct + Cp), further divided by the input follower driving the Miller load of Ct. From the device values of a first-cut stage at typical, that high-frequency gain sat about 3.5 dB a stage below the low-frequency gain. A droop of that size has to be removed on the high-frequency side, because lowering Gm Rd to match would cost 14 dB of flat gain over four stages.

The stage now carries a cross-coupled lvt pair (3 um, 0.1 mA a side) with a MOS capacitor (nfet_01v8, 4 um by 2.1 um, gate on the source, channel at ground) on each of its sources. Between the drains it looks like a negative capacitance, so it cancels most of Cp (the next stage's follower, the tap follower, the pair's junction and the wire). At 1 GHz it also has a small negative conductance, about omega^2 C^2 / gm, which makes up the follower's loss into the Miller load. Because the capacitors block DC, the pair adds nothing at low frequency and leaves the delay's phase alone. The drain node stays stable as long as the negative capacitance is below the drain's total capacitance.

A MIM capacitor of 24 fF between the two sources did the same job at typical, but it left ss over-compensated and ff under-compensated (1.31 and 1.46 dB). The MOS capacitors sit in inversion at about 0.8 V of gate voltage and change over the process corners with the transistors rather than with the MIM corner. That brought ss and ff to 0.81 and 0.85 dB, although we have not separated which of their properties does it (oxide, threshold or the pair's source level). For common-mode signals the pair acts as a diode-like load, so it should add damping there (from the circuit, not simulated on its own).

The other changes follow from that:

| Item | First cut | Now |
|---|---|---|
| Load Rd | one 624 ohm unit | two units in series, 1248 ohm |
| Current a drain | 0.6 mA | 0.2 mA pair plus 0.1 mA negative capacitance |
| Pair | 20 um lvt | 10 um lvt |
| Degeneration | 515 ohm | 970 ohm |
| Fixed Ct | 45 fF | 25 fF |
| Series MIM and varactor | 900 fF, 14 fingers | 500 fF, 8 fingers |
| Negative capacitance | none | 3 um lvt cross-coupled pair, a 4 um by 2.1 um MOS capacitor on each source |
| Tuning DAC step | 4.3 mV | 3.75 mV |

The drop across each load stays at 0.374 V (0.3 mA into 1248 ohm), which is what the bias block's common-mode replica copies, so the DAC span is still centred on the varactor. The doubled load halves the follower's output resistance against Rd/2, and the smaller Ct keeps the lock at 500 ps.

## Results

From `benches/blocks/line_corners.py`, schematic with estimated wire loads, the taps loaded by the three pre-drivers, at the code and half step nearest 500 ps.

| Corner | Held code | Two-stage delay (ps) | Flatness (dB) | Gain at 50 MHz (dB) | Gain at 1 GHz (dB) | Steepest step (ps) | Delay range (ps) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 43 | 499.3 | 0.53 | -2.41 | -2.58 | 4.86 | 366 to 591 |
| ss_100C_1v71 | 38.5 | 499.2 | 0.81 | -0.28 | -0.61 | 5.76 | 438 to 617 |
| ff_n40C_1v89 | 41.5 | 499.5 | 0.85 | -6.56 | -5.75 | 3.83 | 354 to 556 |

Run through `signoff sim signoff/lane.toml line_design`, with the sign-off header and netlist, the same bench holds codes 43.5, 40 and 42 and gives 0.47, 0.68 and 1.02 dB, so the header moves the lock by up to one code and the ff figure by 0.17 dB.

The curve has a broad hump near 600 MHz at tt and ss, and at ff it rises slowly to 875 MHz. The remaining spread over the corners is mostly in the low-frequency gain, which moves by about 1.6 dB a stage from ss to ff. About 0.9 dB of that is the output conductance of the 0.15 um pfet level-restoring follower, and it enters the flatness only through the balance against the high-frequency side.

The taps and the pre-drivers' outputs with a 500 mVppd PRBS7 at 2 Gb/s into the line, and the line's supply, at the same codes:

| Corner | t0 (mVppd) | t2 (mVppd) | t4 (mVppd) | pre-driver outputs pre, main, post (mVppd) | Pair sources, lowest (V) | Line current (mA) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 408 | 535 | 437 | 1537, 785, 1535 | 0.70 | 17.1 |
| ss_100C_1v71 | 393 | 566 | 512 | 1715, 892, 1735 | 0.48 | 17.0 |
| ff_n40C_1v89 | 419 | 465 | 311 | 1343, 672, 1284 | 0.91 | 16.8 |

The line's flat loss is largest at ff, where t4 falls to 311 mVppd. At ss the smallest tap is t0 at 393 mVppd.

The deck `benches/blocks/line_prbs.spice` (tt, 121 PRBS7 bits at 2 Gb/s, 500 mVppd in, taps loaded by 20 fF) gives the eye at each tap, as the opening from zero at the best phase. With the first-cut stage put back in the same deck near the same vtune (code 41) the t4 eye is much smaller, so the flat line also helps the taps' own eyes, although the all-pass dispersion still narrows t4 to 0.94 UI.

| Stage | t0 opening (mV) | t2 opening (mV) | t4 opening (mV) | t4 width (UI) |
|---|---|---|---|---|
| first cut | 204 | 132 | 68 | 0.76 |
| flat stage, code 43 | 204 | 161 | 117 | 0.94 |

## With and without the negative capacitance

Four-stage AC runs at each version's own 500 ps code, same deck, the capacitors under the cross-coupled pair removed and everything else kept (the pair's current still flows, so the operating point is the same).

| Corner | Without: code | Without: flatness (dB) | Without: gain at 1 GHz (dB) | With: code | With: flatness (dB) | With: gain at 1 GHz (dB) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 24 | 5.84 | -8.29 | 43 | 0.53 | -2.58 |
| ss_100C_1v71 | none, 516 ps at code 0 | | | 38.5 | 0.81 | -0.61 |
| ff_n40C_1v89 | 22 | 4.65 | -11.25 | 41.5 | 0.85 | -5.75 |

The gain at 50 MHz is the same in both (-2.4 dB at tt, -6.6 dB at ff), as it should be, since the capacitors carry no DC. Without the cancellation the drain capacitance also adds delay, so at ss the line cannot come down to 500 ps at all.

## Attempts

Each attempt was tuned at tt_025C_1v80 with a four-stage AC run (20 points, 50 MHz to 1 GHz) and an ideal tuning voltage below vcm, then read at the 500 ps point.

| Attempt | Change | Flatness at 500 ps (dB) | Note |
|---|---|---|---|
| 1 | capacitor across the degeneration, first-cut stage | 1.3 at 259 ps with 450 fF, 1.0 at 314 ps with Ct x1.5 | delay falls with the boost's phase lead; with Ct grown 1.5 to 2.2 times to return to 500 ps the flatness there is 7 to 9 |
| 2 | loads doubled or tripled with the tail cut to match, capacitor across the degeneration | about 5.6 (Rd x2), 3.0 to 4.1 (Rd x3), 2.3 with 7 dB of flat loss | mid-band peaking and a droop near 1 GHz remain, the boost's shape does not match the follower divider |
| 3 | a resistor in series with that capacitor (Rd x3) | 4 to 10 | less lead, but more peaking |
| 4 | native follower driving both Ct and the pair gate | 11 to 14 | the native device's gm over its capacitance is too low |
| 5 | negative capacitance on the drains with 24 fF of MIM between the pair's sources, loads doubled, Ct x0.55 | 1.21 (tt), 1.31 (ss), 1.46 (ff) in the line bench | meets 1.5 dB, but ss and ff pull the best MIM value in opposite directions |
| 6 | as 5, with a 4 um by 2.1 um MOS capacitor on each source instead of the MIM | 0.53 (tt), 0.81 (ss), 0.85 (ff) in the line bench | taken |

Two further trials on attempt 5 were not taken. A longer pfet level-restoring follower (lvt, 0.4 um) cut the spread of low-frequency gain over corners from 6.5 dB to 2.7 dB, because the 0.15 um pfet's output conductance loses 1.2 dB at tt and 1.7 dB at ff. It left the pair sources at 0.35 V at ss and made the high-frequency spread worse, so the flatness at ff rose to 3.3 to 3.7 dB. A wider or longer pair (15 um by 0.25 um) behaved the same way.

## Open points

The negative capacitance is sized on schematic wire estimates, so the extracted layout's drain capacitance will move the balance and the MOS capacitors will have to be set again on the extracted line. At ss the gain of one stage falls steadily from 1 GHz to 40 GHz and the four-stage gain above 1 GHz peaks at +0.9 dB, so the drain node shows no sign of getting close to oscillation. Mismatch in the cross-coupled pair has not been simulated.
