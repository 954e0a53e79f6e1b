# Delay stage: varactor gate length

The first tuning branch used one cap_var_lvt of 10 um by 2.5 um for about 210 fF. In a three-stage sizing chain the gain fell by 12 dB from 50 MHz to 1 GHz, against about 4 dB with a fixed MIM of similar value. An AC run of the varactor alone at 1 GHz showed a Q below 1 through the middle of its transition, because the kit model's series resistance grows steeply with gate length there.

The varactor is now ten fingers of 5 um by 0.5 um (vm=10). At 1 GHz its Q is above 7 over the whole transition, and the tuning branch costs about 0.4 dB a stage of extra droop against a fixed capacitor.

| Varactor | Cmin (fF) | Cmax (fF) | Q at 1 GHz, mid transition |
|---|---|---|---|
| 10 x 2.5 um, one finger | 22 | 120 | 0.5 |
| 5 x 0.5 um, one finger | 4.3 | 22 | 7.5 |
