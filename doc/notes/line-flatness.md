# Delay line: gain flatness

The four-stage gain from t0 to t4 must stay within 1.5 dB from 50 MHz to 1 GHz at the locked code. In the first cut it drooped 6.7 dB (tt), 7.0 dB (ss) and 5.1 dB (ff). The stage now cancels its own drain parasitic with a negative capacitance, and the line is flat within 1.21 to 1.46 dB at the three corners.

## How the stage balances

Each stage is Rd (s Ct a_c - Gm a_g) / (1 + s Rd (Ct + Cp)). At low frequency its gain is Gm Rd a_g, set by the degeneration. Above the all-pass pole it is a_c Ct / (Ct + Cp), further divided by the input follower driving the Miller load of Ct. In the first cut that high-frequency gain sat about 3.5 dB a stage below the low-frequency gain. A droop of that size can only be removed by raising the high-frequency side, because lowering Gm Rd to match would cost 14 dB of flat gain over four stages.

The stage now carries a cross-coupled lvt pair (3 um, 0.1 mA a side) with 24 fF of MIM between its sources. Between the drains it looks like a negative capacitance of about that value, so it cancels most of Cp (the next stage's follower, the tap follower, the pair's junction and the wire). At 1 GHz it also has a small negative conductance, about omega^2 C^2 / gm, which makes up the follower's loss into the Miller load. Because the capacitor blocks DC, the pair adds nothing at low frequency and leaves the delay's phase alone. The drain node stays stable as long as the negative capacitance is below the drain's total capacitance, which holds here by a factor of about four.

The other changes follow from that:

| Item | First cut | Now |
|---|---|---|
| Load Rd | one 624 ohm unit | two units in series, 1248 ohm |
| Current a drain | 0.6 mA | 0.2 mA pair plus 0.1 mA negative capacitance |
| Pair | 20 um lvt | 10 um lvt |
| Degeneration | 515 ohm | 970 ohm |
| Fixed Ct | 45 fF | 25 fF |
| Series MIM and varactor | 900 fF, 14 fingers | 500 fF, 8 fingers |
| Negative capacitance | none | 24 fF between the sources of a 3 um pair |
| Tuning DAC step | 4.3 mV | 3.75 mV |

The drop across each load stays at 0.374 V (0.3 mA into 1248 ohm), which is what the bias block's common-mode replica copies, so the DAC span is still centred on the varactor. The doubled load halves the follower divider against Rd/2, and the smaller Ct keeps the lock at 500 ps.

## Results

From `benches/blocks/line_corners.py`, schematic with estimated wire loads, the taps loaded by the three pre-drivers, at the code and half step nearest 500 ps.

| Corner | Held code | Two-stage delay (ps) | Flatness (dB) | Gain at 50 MHz (dB) | Gain at 1 GHz (dB) | Steepest step (ps) | Delay range (ps) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 40.5 | 499.2 | 1.21 | -2.42 | -3.63 | 4.80 | 379 to 602 |
| ss_100C_1v71 | 42 | 499.1 | 1.31 | -0.27 | +0.48 | 5.86 | 424 to 606 |
| ff_n40C_1v89 | 34.5 | 500.5 | 1.46 | -6.58 | -8.03 | 3.75 | 381 to 579 |

The taps and the pre-drivers' outputs with a 500 mVppd PRBS7 at 2 Gb/s into the line, and the line's supply, at the same codes:

| Corner | t0 (mVppd) | t2 (mVppd) | t4 (mVppd) | pre-driver outputs pre, main, post (mVppd) | Pair sources, lowest (V) | Line current (mA) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 408 | 528 | 424 | 1537, 780, 1529 | 0.70 | 17.1 |
| ss_100C_1v71 | 393 | 575 | 530 | 1715, 899, 1738 | 0.48 | 17.0 |
| ff_n40C_1v89 | 419 | 447 | 283 | 1343, 670, 1257 | 0.91 | 16.8 |

The line's flat loss is largest at ff, where t4 falls to 283 mVppd. At ss the smallest tap is t0 at 393 mVppd.

The deck `benches/blocks/line_prbs.spice` (tt, 121 PRBS7 bits at 2 Gb/s, 500 mVppd in, taps loaded by 20 fF) gives the eye at each tap, as the opening from zero at the best phase. With the first-cut stage put back in the same deck at the same vtune (code 41) the t4 eye is much smaller, so the flat line also helps the taps' own eyes, although the all-pass dispersion still closes t4 to 0.92 UI.

| Stage | t0 opening (mV) | t2 opening (mV) | t4 opening (mV) | t4 width (UI) |
|---|---|---|---|---|
| first cut | 204 | 132 | 68 | 0.76 |
| flat stage, code 40.5 | 204 | 152 | 105 | 0.92 |

At ss the curve peaks (+1.0 dB near 750 MHz) and at tt and ff it droops toward 1 GHz, so the negative capacitance is over-sized at ss and under-sized at ff, and 24 fF is the value that splits the error between the two ends. The held Ct is 77 fF at ss, 92 fF at tt and 110 fF at ff, while the MIM between the pair's sources is largest at ss, which fits that picture, but we have not separated the causes. The margin at ff is small. Above the band the four-stage gain at ss peaks at +2.6 dB between 1 and 2 GHz and a single stage falls steadily from 1 GHz to 40 GHz, so the drain node shows no sign of the negative capacitance getting close to oscillation.

## With and without the negative capacitance

Four-stage AC runs at each version's own 500 ps code, same deck, the 24 fF capacitor removed and everything else kept (the pair's current still flows, so the operating point is the same).

| Corner | Without: code | Without: flatness (dB) | Without: gain at 1 GHz (dB) | With: code | With: flatness (dB) | With: gain at 1 GHz (dB) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 24 | 5.85 | -8.28 | 40.5 | 1.21 | -3.63 |
| ss_100C_1v71 | none, 517 ps at code 0 | | | 42 | 1.31 | +0.48 |
| ff_n40C_1v89 | 22 | 4.67 | -11.22 | 34.5 | 1.46 | -8.03 |

The gain at 50 MHz is the same in both (-2.4 dB at tt, -6.5 dB at ff), as it should be. Without the cancellation the drain capacitance also adds delay, so at ss the line cannot come down to 500 ps at all.

## Attempts

Each attempt was tuned at tt_025C_1v80 with a four-stage AC run (20 points, 50 MHz to 1 GHz) and an ideal tuning voltage below vcm, then read at the 500 ps point.

| Attempt | Change | Flatness at 500 ps (dB) | Note |
|---|---|---|---|
| 1 | capacitor across the degeneration, first-cut stage | 1.3 at 259 ps with 450 fF, 1.0 at 314 ps with Ct x1.5 | delay falls with the boost's phase lead; with Ct grown 1.5 to 2.2 times to return to 500 ps the flatness there is 7 to 9 |
| 2 | loads doubled or tripled with the tail cut to match, capacitor across the degeneration | 5.6 (Rd x2), 3.0 to 4.1 (Rd x3), 2.3 with 7 dB of flat loss | mid-band peaking and a droop near 1 GHz remain, the boost's shape does not match the follower divider |
| 3 | a resistor in series with that capacitor (Rd x3) | 4 to 10 | less lead, but more peaking |
| 4 | native follower driving both Ct and the pair gate | 11 to 14 | the native device's gm over its capacitance is too low |
| 5 | negative capacitance on the drains, loads doubled, Ct x0.55 | 0.9 (tt); 1.1 to 2.0 over corners before tuning | taken, tuned to 24 fF and 970 ohm |

Two further trials on attempt 5 were not taken. A longer pfet level-restoring follower (lvt, 0.4 um) cut the spread of low-frequency gain over corners from 6.5 dB to 2.7 dB, because the 0.15 um pfet's output conductance loses 1.2 dB at tt and 1.7 dB at ff. It left the pair sources at 0.35 V at ss and made the high-frequency spread worse, so the flatness at ss and ff rose to 1.6 to 3.3 dB. A wider or longer pair (15 um by 0.25 um) behaved the same way.

## Open points

The flatness moves by about 1.1 dB for each 3 fF of negative capacitance, and the ss and ff corners pull in opposite directions, so the extracted layout's drain capacitance can take the margin away and the 24 fF will have to be set again on the extracted line. Two ways to make the cancellation follow the corners were not tried: a MOS capacitor between the pair's sources, which would follow the transistor capacitance it cancels rather than the MIM corner, and a scaled copy of the tuning branch, which would follow Ct at every code.
