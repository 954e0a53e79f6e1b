# Bias: common-mode replica buffer

The tuning DAC draws its span current through vcm, so the replica voltage is buffered by a two-stage amplifier in unity gain. In the first version the amplifier's mirror loads were pfet_01v8 devices of 20 um by 0.5 um. At 50 uA each they needed about 1.15 V of Vsg, which left the nmos input pair's drains only 0.2 V above its sources. The pair ran in triode and vcm settled 50 mV below the replica at typical and 110 mV below it at ff_n40C_1v89.

The loads and the output device are now pfet_01v8_lvt. The mirror node sits near 1.2 V, the input pair is saturated, and vcm follows the replica within 9 mV at all three corners.

| Corner | Replica (V) | vcm, first version (V) | vcm now (V) |
|---|---|---|---|
| tt_025C_1v80 | 1.386 | 1.337 | 1.378 |
| ss_100C_1v71 | 1.241 | 1.223 | 1.233 |
| ff_n40C_1v89 | 1.545 | 1.434 | 1.538 |
