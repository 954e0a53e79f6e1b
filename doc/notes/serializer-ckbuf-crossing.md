# Clock buffer crossing

The first clock buffer had an input inverter with p twice n, a pass gate of 1/2 um (n/p) and output inverters of 3/6 um. Loaded by its mux at tt_025C_1v80, the true output rose 19 ps before the complement fell (ck500 instance), and the buffer delayed a rising clock edge 26 ps less than a falling one. The lanes after mux4to2 then changed over a 54 ps spread of phase against clk500, because the rising-edge select opened early.

The cause was the pass gate being faster than the inverter it stands in for when it passes a falling edge, together with a weak input pull-up. We raised the input inverter to p three times n (1.5/4.5 um), narrowed the pass gate to 0.8/1.6 um and set the output inverters to 3.4/7 um. With its own mux as load the two outputs now cross within 10 ps of each other at every corner, as the table shows.

| Corner | ck250, rising (ps) | ck250, falling (ps) | ck500, rising (ps) | ck500, falling (ps) |
|---|---|---|---|---|
| tt_025C_1v80 | 4.1 | 1.8 | 0.2 | 2.3 |
| ss_100C_1v71 | 9.4 | 3.3 | 5.7 | 2.8 |
| ff_n40C_1v89 | -0.9 | -0.6 | -4.2 | 0.3 |

Each figure is the true output's 50 % time minus the complement's, at the rising or the falling bench clock edge, from the clock buffer testbench. The spread of lane phase at tt fell from 54 ps to 36 ps.
