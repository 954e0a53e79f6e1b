# Logic depth of the control logic

We time the synthesised netlist with OpenSTA at sky130_fd_sc_hd ss_100C_1v60 and ff_n40C_1v95,
with ideal clocks (clk250 at 4 ns, `word_clk` generated at 8 ns), 5 % early and late derate and no
input or output delays. The netlist is neither buffered nor sized, so high-fanout nets are slow
and the figures are pessimistic. The reset nets (about 450 flops on one synchroniser) miss
recovery by 15 ns at ss for the same reason, and are left to the flow's buffering.

| Revision | Worst word_clk path at ss | Arrival | Slack |
|---|---|---|---|
| first cut | preset select, units compare, trim start, trim counter | 9.10 ns | -1.40 ns |
| starts and target registered | tagged phase (fanout 32), phase mux, sum adder | 8.30 ns | -0.60 ns |
| both outcomes prepared a cycle ahead | per-phase count compare, completion, update enables (fanout 28) | 8.05 ns | -0.50 ns |
| per-phase done flags registered | tagged phase (fanout 34), phase mux, sum adder into the prepared sum | 7.44 ns | +0.26 ns |

The worst clk250 path is the 16:8 stage's byte mux, 1.45 ns of slack at ss. Hold is met at
both corners (0.19 ns at ff, ideal clocks). The remaining worst path has 9 gates, of which the
fanout of one flop costs 2.1 ns.
