# Both corners in one timing session

The stock flow times its slow and fast Liberty corners in one OpenSTA session. Its final report
for the run of 60abf09 gives a worst setup slack of -0.069 ns and a worst hold slack of
-0.154 ns, both on the register read path to `reg_rdata`. Timed with one corner loaded, the
same layout has 0.80 ns of setup slack on that path at ss and 0.50 ns of hold slack at ff, and
the worst slacks of the whole design are 0.238 ns (setup, ss) and 0.135 ns (hold, ff) elsewhere.

The cause is the generated word clock. With both corners loaded, its latency up to the divider is
taken from the slow corner at the fast one too. In the fast corner's hold check of `reg_rdata[2]`
the divider's clock-to-Q was 0.39 ns on the launch side and 1.16 ns (its ss value) on the capture
side, so the `word_clk` register that the port budgets count from was 0.8 ns late. The flow's
repair saw those misses and added hold buffers on the read path, which then cost setup at ss in
the same session.

`flow/run.sh` therefore ends with `flow/sta.tcl`, which reads the final database, SDC and SPEF
once for each corner with that corner's Liberty alone, as sign-off does, and writes
`6_sta_slow.rpt` and `6_sta_fast.rpt`. The flow bench takes its slack figures from those two
reports and prints the stock session's figures beside them as `session_setup_slack_ns` and
`session_hold_slack_ns`. The hold buffers that the repair added for misses that are not there
stay in the layout, and the read path keeps 0.80 ns of setup slack at ss with them.
