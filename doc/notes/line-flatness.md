# Delay line: gain flatness (open)

The four-stage gain from t0 to t4 falls by 5 to 7 dB between 50 MHz and 1 GHz at the 500 ps code, against the specification's 1.5 dB. This is not fixed in the first cut.

| Corner | Code for 500 ps | Flatness, 50 MHz to 1 GHz (dB) |
|---|---|---|
| tt_025C_1v80 | 36 | 6.7 |
| ss_100C_1v71 | 34 | 7.0 |
| ff_n40C_1v89 | 34 | 5.1 |

The cause is the capacitance on each drain that is not part of Ct. An AC run of one stage at typical gives 20 fF on the drain without the tuning branch or loads, of which about 10 fF is the pair's own gate-drain capacitance and so part of Ct. The next stage's follower, the tap follower and 5 fF of wire add 34 fF more. With Ct near 180 fF at the 500 ps point, that leaves about 44 fF besides Ct, close to a quarter of it. For the all-pass to stay flat with such a load, the pair's Gm*Rd must drop to Ct over the total drain capacitance, and the stage's flat gain becomes the lvt follower's gain times that ratio. In the sizing runs the stage was flat only at about -4 dB a stage, which over four stages leaves the t4 tap far below the pre-driver's 250 mVppd.

The first cut instead sets Gm*Rd near 1.3, which keeps the low-frequency loss near 0.4 dB a stage, and accepts about 1.7 dB of droop a stage at 1 GHz. With a 2 Gb/s PRBS7 the eye stays open at every tap at all three corners (see the delay line's PRBS testbench). The degeneration trades flatness against the eye at t4, as these runs at typical and code 36 show (500 mVppd in).

| Degeneration (res_high_po, w = 3 um) | Flatness (dB) | t4 swing (mVppd) | t4 eye height (mV) |
|---|---|---|---|
| l = 3.0 um | 7.3 | 510 | 176 |
| l = 3.5 um, as built | 6.7 | 415 | 139 |
| l = 4.5 um | 5.6 | 283 | 87 |

Ways forward that we have not tried yet are a flat-loss line with a gain stage ahead of t0, smaller tap followers and shorter wires on the drains, and a faster follower than the 40 um lvt device at 1 mA.
