# Delay line: the two-stage replica

The delay loop locks two replica stages in quadrature at 500 MHz and applies the same vtune to the line, so the replica must give the line's two-stage delay at every code. The replica sits beside the line in `analog/delay_core.spice` as the first section of the line cut out as it stands: the first two ap_stage instances, the tap followers on the input, the middle node and the output, and on the output the next stage's followers with their 2Ct dummy, exactly as the line's last stage is loaded. It shares the line's one bias chain, so the two differ only in each stage's own output devices (see the note on replica-to-line matching).

The replica's output is the tap follower on its second stage's drain, the copy of the line's t2. The line's two-stage delay is taken from t0 to t2, which are both follower outputs, so the replica's own delay from rinp to routp is one tap follower longer than the line's. The multiplier therefore has to take the reference through a copy of that follower, and its b port must load routp and routn like the main pre-driver's input, about 20 fF a side.

## Matching

From `benches/blocks/line_corners.py` at the held code of each corner, the line and the replica driven from the same 50 ohm source, with a pre-driver of 32 units on the replica's output. The replica delay is read from its own input-side tap follower to outp, and the input delay from inp to outp.

| Corner | Held code | Line, t0 to t2 (ps) | Replica, tap to outp (ps) | Difference (ps) | Replica, inp to outp (ps) | Replica current (mA) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 43 | 499.3 | 499.2 | -0.2 | 517.3 | 9.9 |
| ss_100C_1v71 | 38.5 | 499.2 | 499.4 | +0.2 | 522.7 | 9.9 |
| ff_n40C_1v89 | 41.5 | 499.5 | 499.1 | -0.4 | 513.1 | 9.7 |

The tap follower adds 14 to 24 ps, which is why the reference must pass through its copy. Before the bias block had its own replica output, a plain 100 uA source fed the replica in this bench, and the difference at ff was -10 ps, because the line's constant-gm current is not 100 uA there.

The replica and the line share the tuning node, the stage design and the loads, so their difference should come only from the bias mirrors and the input drive. Mismatch between the two is not simulated here.

## One block

The line and the replica are now drawn as one block, so every deck that needs either half instances the whole delay core. The half that a deck does not drive is still powered from its own bias output. Its inputs are held at the level its driver gives in the lane, through that driver's own impedance: vdd - 0.2 V behind 270 ohm (the CML mux's loads) for the line, and vdd - 0.2 V behind 5 kohm (the reference buffer's re-bias) for the replica. Its outputs carry the input devices of their next stage as gate loads, a pre-driver's 12 um input pair on each tap and the multiplier port's 16 um pair on the replica output. In the loop decks the line's four stages therefore hang on vtune beside the replica's two, as they do in the lane.

The line bench reads the block's own matching in the line's deck, which is one ngspice run and so one mismatch draw. After the line's AC sweep the line's source is turned off and the replica is driven alone from its input pins, with the multiplier on its pins as in the loop and the wire loads of `dewtap_loops` on its nets. `replica_delay_ps` is the replica's phase delay at 500 MHz from rinp and rinn to routp and routn, and `replica_line_mismatch_ps` takes away the line's own delay from inp and inn to t2, both at the code that the logic held. The architecture allows 15 ps at 3 sigma between the two. No row judges these figures.

Line bench at tt_025C_1v80 nominal, schematic, `signoff sim` with no samples:

| Figure | Separate line and replica with their wire loads | Delay core without its wire loads |
|---|---|---|
| held code | 43.5 | 47.5 |
| delay_two_stage_ps | 495.62 | 504.58 |
| replica_delay_ps | | 523.47 |
| replica_line_mismatch_ps | | 5.28 |
| dll_settle_ns | 61.5 | 68.1 |
| bench CPU (s) | 161 | 252 |

The held code moved by four codes and the line's delay at lock by 9 ps, because the block's schematic carries no wire load until it is extracted. Its stages are faster at each code, and the multiplier's copy of the replica's output follower still carries the 15 fF that the replica's output had, so port a lags further and the loop locks the stages at a longer delay. The code step settles more slowly, mostly because the DAC now charges the line's varactor branches as well. The 5.3 ps between the replica and the line come from their different loads: the replica's output drives the multiplier's port gain stage and 10 fF of wire, the line's t2 the main pre-driver.

The other half costs CPU in every deck that carries it, and the line's own deck now also carries the multiplier and the replica's AC run. Each deck below was run again by itself, the version with the separate line and replica beside the delay core's so that both saw the same machine load (user and system CPU seconds, tt_025C_1v80, from the runs above):

| Deck | Separate line and replica | Delay core |
|---|---|---|
| delay loop characterisation | 47.6 | 53.3 |
| held-code points | 54.1 | 101.4 |
| line at the held code | 4.0 | 10.7 |
| duty loop through the loops | 85.8 | 95.9 |
| duty bench's pad | 102.9 | 112.6 |
| model's clock path | 56.9 | 67.4 |
| model's tap steps | 6.8 | 9.3 |

A second pair of held-code runs took 46.2 and 72.8 s, with 25 % more circuit equations and 55 % more time in the device loads, so these figures move by tens of percent with the load that the other jobs put on the machine.
