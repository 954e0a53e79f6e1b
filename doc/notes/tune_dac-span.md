# Tuning DAC: span, centring and the half step

The DAC sets vtune below the replica of the stage common mode, vtune = vcm - (code + half/2) x step, so the varactor sees the same drive at every corner. The delay rises with the code.

The first version used 8.7 mV a code from code 0 at vcm, with a fixed MIM of 73 fF in each stage. The 500 ps point fell at code 7 at ss_100C_1v71 and code 28 at ff_n40C_1v89, and the steepest step reached 8.0 ps at ss. A second try with 6 mV a code and code 0 at vcm + 72 mV brought the steps under 6 ps, but the slow corner could not go below 488 ps and the fast corner could not go above 520 ps, so 500 ps sat at the edge of both ranges. The spread between the corners comes from Rd and Ct together, so the tuning branch had to grow against the fixed part. The first-cut line then used a 45 fF fixed MIM, fourteen varactor fingers and 4.5 mV a code.

With the flat stage (doubled loads, negative capacitance, a tuning branch about 0.55 of the first cut's) the first run kept 4.3 mV a code, with a MIM under the negative capacitance. The steepest step was 6.74 ps at ss, at code 54, where the span reaches the steep end of the varactor's transition. The span resistor is now 930 ohm for 3.75 mV a code, which moves that end past code 63 at ss.

| Version | ss range (ps) | ss code for 500 ps | ff range (ps) | ff code for 500 ps | steepest step at ss (ps) |
|---|---|---|---|---|---|
| 73 fF fixed, 8.7 mV | 492 to 743 | 7 | 373 to 550 | 28 | 8.0 |
| 73 fF fixed, 6 mV, offset | 488 to 651 | 22 | 350 to 520 | 52 | 5.5 |
| 45 fF fixed, 4.5 mV | 447 to 646 | 34 | 378 to 573 | 34 | 5.8 |
| flat stage, 4.3 mV, MIM | 425 to 658 | 37 | 381 to 594 | 30 | 6.74 |
| flat stage, 3.75 mV, MIM | 424 to 606 | 42 | 381 to 579 | 34.5 | 5.86 |
| flat stage, 3.75 mV, MOS capacitors | 438 to 617 | 38.5 | 354 to 556 | 41.5 | 5.76 |

## Half step

The delay loop holds the mean of its two chop-phase codes, which can be a half code, so the DAC has a half-step sink beside its six bits. Every sink is made of the same 2 uA device (w = 1 um, l = 2 um, from a 50-device diode on the 100 uA input), with one device for the half step, two for code bit 0 and 64 for bit 5. The half step is therefore exactly half a code to the devices' matching, and code + half/2 is applied without rounding. The line bench measures the half step at the held code as a share of the full code step there: 0.509 at tt, 0.496 at ss and 0.505 at ff.

## Range of Ct

The bench reads one tuning branch at the second stage's drive and drain levels, at code 0, at the held code and at code 63.

| Corner | Ct at code 0 (fF) | Ct held (fF) | Ct at code 63 (fF) | Range about the held Ct |
|---|---|---|---|---|
| tt_025C_1v80 | 64.5 | 95.1 | 117.6 | -32 % to +24 % |
| ss_100C_1v71 | 62.1 | 74.6 | 99.7 | -17 % to +34 % |
| ff_n40C_1v89 | 77.3 | 116.8 | 133.0 | -34 % to +14 % |

The whole range is 48 to 56 % of the held Ct, short of the +/-35 % the tuning branch was first sized for, and at ff the held code sits high in it. The range is now set by the 6 ps step rather than by the branch. 500 ps still lies between codes 38.5 and 43 at all three corners, with at least 56 ps of delay range on either side (ff, above the lock).
