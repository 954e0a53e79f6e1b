# Word clock divider and the clock net

We wanted `word_clk` to leave the divider through a gate, because the stock flow's clock tree
builder is known to crash on a generated clock defined on a divider's own output. The divider
kept the inverse of the word clock and `word_clk` was its inverter.

Yosys folded that inverter into the clock pins. In the mapped netlist 432 word-clock flops were
`sky130_fd_sc_hd__dfrtn_1` on the divider's output directly, the set flops (no falling-edge
version in sky130hd) each got their own `clkinv_1`, and no flop was left on the `word_clk` net.
A generated clock on the inverter would then time nothing.

The divider is now a plain flop whose output is `word_clk`, with its next state taken from the
byte select that toggles beside it. The word clock net reaches the 476 word-clock pins and the
port only, and it is never data. The place for a gate after the divider, if the flow needs one,
is a cell instantiated in the flow's own wrapper, since synthesis will not keep an inverter or
buffer written in the RTL.
