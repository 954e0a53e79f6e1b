# Delay line: the two-stage replica

The delay loop locks two replica stages in quadrature at 500 MHz and applies the same vtune to the line, so the replica must give the line's two-stage delay at every code. `analog/replica.spice` is the first section of the line cut out as it stands: the first two ap_stage instances, the tap followers on the input, the middle node and the output, and on the output the next stage's followers with their 2Ct dummy, exactly as the line's last stage is loaded. Its bias comes from its own 100 uA constant-gm output (ib_rep) through the same pmos mirror as in the line.

The replica's output is the tap follower on its second stage's drain, the copy of the line's t2. The line's two-stage delay is taken from t0 to t2, which are both follower outputs, so the replica's own delay from inp to outp is one tap follower longer than the line's. The multiplier therefore has to take the reference through a copy of that follower, and its b port must load outp and outn like the main pre-driver's input, about 20 fF a side.

## Matching

From `benches/blocks/line_corners.py` at the held code of each corner, the line and the replica driven from the same 50 ohm source, with a pre-driver of 32 units on the replica's output. The replica delay is read from its own input-side tap follower to outp, and the input delay from inp to outp.

| Corner | Held code | Line, t0 to t2 (ps) | Replica, tap to outp (ps) | Difference (ps) | Replica, inp to outp (ps) | Replica current (mA) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 43 | 499.3 | 499.2 | -0.2 | 517.3 | 9.9 |
| ss_100C_1v71 | 38.5 | 499.2 | 499.4 | +0.2 | 522.7 | 9.9 |
| ff_n40C_1v89 | 41.5 | 499.5 | 499.1 | -0.4 | 513.1 | 9.7 |

The tap follower adds 14 to 24 ps, which is why the reference must pass through its copy. Before the bias block had its own replica output, a plain 100 uA source fed the replica in this bench, and the difference at ff was -10 ps, because the line's constant-gm current is not 100 uA there.

The replica and the line share the tuning node, the stage design and the loads, so their difference should come only from the bias mirrors and the input drive. Mismatch between the two is not simulated here.
