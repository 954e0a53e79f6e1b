# Eye width of a synthetic NRZ wave

The eye routine takes the vertical opening at each phase as the lowest sampled one minus the highest sampled zero. A clean NRZ wave with linear edges of any duration centred on the bit boundaries therefore closes at one instant only, where the rising and falling edges cross, and its measured width is one UI less one phase step. We first expected such a wave to give a width of one UI less the edge time, and a run at 60 ps and 200 ps edges with 100 phases gave 0.99 UI both times.

The known-answer test for the eye width uses crossing jitter instead. Each edge crosses either half the jitter early or half the jitter late, depending on the parity of its boundary, so the eye is closed over exactly the jitter and its width is one UI less the jitter. Rise and fall times differ in that wave, and the opening inside the closed and ramp regions follows the sum of the two edge slopes, which the test checks at four phases.
