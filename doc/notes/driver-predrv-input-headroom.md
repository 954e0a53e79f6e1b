# Pre-driver input headroom

A delay-line tap can arrive with a common mode as low as 0.8 V. The first input pair (6 um lvt at 0.5 mA a side) needed 0.82 V of gate-source voltage, which left its tail at 0.18 V even at a 1.0 V input. At 12 um the input capacitance is 20 fF, but at 0.8 V and ss the tail still sits at 0.08 V and the stage runs on two thirds of its current. With 690 ohm loads a 250 mVppd input then launched 6 % less than at a 1.2 V common mode, and the flat preset read -0.14 dB.

A wider pair does not fit the 25 fF limit. At 24 um the input was 42 fF, and cross-coupled neutralising devices brought it only to 35 fF. We kept 12 um and raised the gain instead, with 1 kohm input loads and 0.7 V of output swing, which gives 4.3 to 5.4 from input to output at 1 GHz. A 250 mVppd input at 0.8 V and ss now launches within 1 % of the 1.2 V case.
