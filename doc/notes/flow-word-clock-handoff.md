# Word clock hand-off in the stock flow

The first routed run of the stock flow (before the settings below, on d0c7ed0) missed setup on
the hand-off from the word registers to the 16:8 stage's output flops by 0.47 ns at
ss_100C_1v60, with propagated clocks and the 5 % derate. The low byte has 4 ns from a rising
`word_clk` edge to the next clk250 edge, but `word_clk` reached the word registers 3.19 ns after
clk250's edge at its port: 0.47 ns of clk250 tree, 1.16 ns in the divider flop and 1.56 ns of
word clock tree. The output flops got clk250 after 0.40 ns. The divider was a `dfrtp_1`, and
besides the tree's root it drove the `word_clk` port buffer on the far side of the die (0.68 ns
slew at its Q). Clock-to-Q, the byte mux and setup then needed 1.6 ns of the 1.2 ns that were
left.

We changed three things in the flow, none in the RTL:

- `flow/floorplan.tcl` makes the divider a `dfrtp_4`.
- `flow/io.tcl` puts the `word_clk` pin on the right edge beside clk250, so the port buffer's
  wire stays short. These two brought the word registers' clock to 2.86 ns and the miss to
  0.25 ns (divider 1.00 ns, the flop's own clock-to-Q at that corner).
- `flow/post_cts.tcl` adds `clkdlybuf4s50_1` stages on the clk250 branch to the eight output
  flops until the hand-off has 1.0 ns of setup slack, before the flow's timing repair. Two stages
  were needed. They delay that branch by 1.65 ns at ss and 0.67 ns at ff.

In the run of 60abf09 (`signoff sim signoff/lane.toml flow`, each corner timed alone on the
extracted layout) the hand-off has 1.48 ns of setup slack at ss and 3.21 ns at ff, and 0.30 ns
of hold slack at ff (1.23 ns at ss). The later clock shortens the byte select's path from
`high_byte` and the reset's removal path into the output flops, and the flow's hold repair pads
both; they end with 0.21 ns and more of hold slack at ff.

OpenROAD's `insert_buffer` crashed with a segmentation fault in `dbBlock::makeNewName` when it
was given no `-buffer_name` and `-net_name`, so the hook names both.
