# Tuning DAC: span and centring

The DAC sets vtune below the replica of the stage common mode, vtune = vcm - code x step, so the varactor sees the same drive at every corner. The delay rises with the code.

The first version used 8.7 mV a code from code 0 at vcm, with a fixed MIM of 73 fF in each stage. The 500 ps point fell at code 7 at ss_100C_1v71 and code 28 at ff_n40C_1v89, and the steepest step reached 8.0 ps at ss. A second try with 6 mV a code and code 0 at vcm + 72 mV brought the steps under 6 ps, but the slow corner could not go below 488 ps and the fast corner could not go above 520 ps, so 500 ps sat at the edge of both ranges.

The spread between the corners comes from Rd and Ct together, so the tuning branch had to grow against the fixed part. The fixed MIM is now 45 fF and the varactor has fourteen fingers, and the DAC steps 4.5 mV from code 0 at vcm. The 500 ps point now lies at code 34 at ss_100C_1v71 and at ff_n40C_1v89.

| Version | ss range (ps) | ss code for 500 ps | ff range (ps) | ff code for 500 ps | steepest step at ss (ps) |
|---|---|---|---|---|---|
| 73 fF fixed, 8.7 mV | 492 to 743 | 7 | 373 to 550 | 28 | 8.0 |
| 73 fF fixed, 6 mV, offset | 488 to 651 | 22 | 350 to 520 | 52 | 5.5 |
| 45 fF fixed, 4.5 mV | 447 to 646 | 34 | 378 to 573 | 34 | 5.8 |
