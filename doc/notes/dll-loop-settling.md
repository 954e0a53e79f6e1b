# Delay loop: settling after a code change

The loop benches measure the comparator input on transistors and hand the training logic a first-order settling time constant, `settle_ns`. The multiplier's filter has two sections of 6 ns, and after a chop edge the comparator input behaves as a first-order lag of 13 to 18 ns (12.9 ns at ff_n40C_1v89, 16.3 ns at tt_025C_1v80, 17.7 ns at ss_100C_1v71, each taken 30 ns after the edge in the line bench).

A code change is much slower. After a step from code 60 to code 4 the comparator input first moves the wrong way for about 15 ns and then falls by about 0.08 mV a nanosecond, and 62 ns after the step half of the step is still left. As a first-order lag that is 92 ns at tt_025C_1v80, 91 ns at ss_100C_1v71 and 90 ns at ff_n40C_1v89, so the code step sets `settle_ns`. The multiplier filter alone settles well within the 150 ns wait, but a lag of 90 ns leaves about 19 % of a code step after it. The first-order figure is pessimistic for this shape of response, because the tail decays with about 45 ns.

The cause lies in the replica. Each stage biases its varactor from the tuning line through 60 kohm, and that node carries the 900 fF series MIM and the varactor itself, about 65 ns in all. The line's stages are biased the same way, so the main line follows a new code just as slowly. A smaller bias resistor (10 kohm gives about 11 ns) would bring the code step under the filter's own settling. This is the line's design and is not changed here.

In the first version of the bench the code was stepped inside one transient, 60 ns a code. It read 2.3 mV at code 32 in chop phase 0, where a run from that code's own operating point gives -0.66 mV, and part of that error was the reference's start (see the reference buffer's note). Each code now starts from its own operating point, where the varactor bias has settled.

## With the negative-capacitance stage and the comparator's preamplifier

With the delay stage that carries the negative-capacitance pair the code step settles faster, as a first-order lag of 51 ns at tt_025C_1v80, 60 ns at ss_100C_1v71 and 48 ns at ff_n40C_1v89. The multiplier's own settling grew instead. From the operating point the comparator input now decays with 18 to 24 ns, and 20 to 28 ns after a chop edge, against 10 to 15 ns and 13 to 18 ns before. The comparator's preamplifier pair (32 um by 1.25 um) adds roughly as much capacitance as the second section's own 0.3 pF, which then sat behind 20 kohm. The second section now has 10 kohm. In the line bench the comparator input then decays with 14.6 ns (tt_025C_1v80), 14.7 ns (ss_100C_1v71) and 11.8 ns (ff_n40C_1v89) from the operating point, 16.8, 19.6 and 13.7 ns after a chop edge, and the code step sets `settle_ns` at 43.3, 45.2 and 41.6 ns.
