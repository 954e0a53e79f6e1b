# Duty corrector: switched capacitors and decoding

The corrector delays the falling edge of the clock with a ramp whose load is 31 unit MIM
capacitors. The first version switched each capacitor at its bottom plate and decoded the code in
the switch network itself, with a row transistor in parallel with a series row and column pair.
At tt the step inside a row was only 0.8 to 1.7 ps, while the steps at codes 8, 16 and 24 were 7
to 10 ps. An off capacitor with a floating bottom plate is pumped through the switch junction on
every falling ramp, so it keeps loading the ramp, and the internal nodes of the series pairs added
junction capacitance that changed with the row state.

We moved the switch to the ramp side of each capacitor, with the bottom plate on vss, and drive
each switch from its own thermometer gate. In the final corrector, whose ramp is charged through
an 830 ohm res_high_po, the sweep of all 32 codes at tt gives steps of 3.69 to 3.92 ps, with no
larger step at the row boundaries.
