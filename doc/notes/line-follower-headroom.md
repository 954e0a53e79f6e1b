# Delay stage: follower headroom

The first delay stage drove each pair gate from an nfet_01v8_lvt source follower, as the architecture draws it. At 1 mA a 40 um lvt follower needs about 0.75 V of Vgs and the 20 um pair about 0.7 V more, so with the drains near 1.45 V the pair sources sat close to 0 V at typical and the tails had no headroom at all. The pair sources must stay above 0.3 V at ss_100C_1v71.

We then tried a native follower (nfet_03v3_nvt, 100 um by 0.5 um), which shifts the level by less than 0.15 V. The headroom was fine, but its input capacitance of about 45 fF and its gain of 0.85 (high output conductance at 0.5 V of Vds) roughly doubled the high-frequency droop of each stage.

The stage now uses two followers. The lvt follower drives the tuning capacitance, and a small pfet_01v8 follower at 0.2 mA lifts the level back by one Vgs for the pair gate only. The pfet's own gain loss is made up by the pair's degeneration, because the tuning capacitance is driven from the lvt follower and not from the gate. With this the pair sources sit at 0.67 V at typical and 0.46 V at ss_100C_1v71.
