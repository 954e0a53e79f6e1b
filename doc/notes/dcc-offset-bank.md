# Duty corrector: the four-bit offset bank

The corrector's rising-edge cell carries a held bank beside the falling-edge cell's 31 fine units.
More held units delay the rising edge, which shortens the high time, so the bank moves the duty
balance up the fine code. The first bank (21 to 28 units, one unit a code) moved the balance by
one fine code a bank code, which was far too little for a 55 % clock or for the corrector's own
shift under mismatch (design review, D4 and E4).

The bank is now a thermometer of eight groups of the fine code's own units on the rising ramp,
decoded from `bank0..bank3`, with one unit always on.

| Bank code | Units on | Group turned on | Group size (units) |
|---|---|---|---|
| 0 | 1 | | |
| 1 to 4 | 7, 13, 19, 25 | 1 to 4 | 6 each |
| 5 to 7 | 32, 39, 46 | 5 to 7 | 7 each |
| 8 to 15 | 54 | 8 | 8 |

The reset code 4 holds the 25 units that the old bank held at its reset, so the mid code sits
where it did. The sequencer's four re-searches reach codes 0 to 8, and codes 9 to 15 hold code
8. The falling ramp carries 23 units that are always off (`xunit_dummy`) beside its 31 and its
half unit, so both ramps carry 54 units and a half unit.

## Attempts

Each attempt was run as the duty bench's own corrector sweep (`corrector_sweep` in
`benches/duty_loop.py`, each code from its own operating point, wells started settled), from a
scratch script with the header of the sign-off run of CI of 492e44b at each corner and that
run's netlist with the new corrector in place of the old, at the delay loop codes that run held
(33 + 1/2 at tt, 20 at ss, 29 + 1/2 at ff). The bank was swept at fine code 16 over codes 0, 3,
4, 5, 7 and 8. A sweep took 240 to 350 CPU s.

The first attempt was a binary bank, one unit always on and groups of 6, 12, 24 and 48 units on
the four bits, so 91 units on the rising ramp. At tt the high time at the mid code fell from
458.6 ps to 285.3 ps, 165 ps short of the 450 ps input, and a bank step gave only 4.7 to 5.2
fine steps. The cause is the load of a unit that is off. Its plate floats, follows the ramp down
below ground and turns its own switch on backwards (gate at 0 V, plate as source), so an off unit
still loads the ramp by most of a unit, about 2.7 ps of edge delay against 3.6 ps for turning it
on. The 63 added units that were off at the reset code therefore delayed the rising edge by
about 170 ps.

The second attempt turned the bank into eight groups of 6 units (49 units on the rising ramp)
and put 21 always-off units on the falling ramp, so both ramps carried the same number of units.
The mid code came back to 6.2 ps above the input at tt, but a bank step from code 7 to 8 read
only 4.48 fine steps at ss (4.74 on average from code 5 to 7), because a unit turned on in a
ramp that already carries many units on moves the edge less.

The third attempt, which is kept, has groups of 6 units below the reset code and of 7 and 8 units
above it, with 23 always-off units on the falling ramp.

| Figure (sweep at fine code 16) | tt_025C_1v80 | ss_100C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| bank step 0 to 3, average (fine steps) | 5.98 | 5.65 | 6.12 |
| bank step 3 to 4 | 5.63 | 5.14 | 5.93 |
| bank step 4 to 5 | 6.40 | 5.73 | 6.76 |
| bank step 5 to 7, average | 6.14 | 5.34 | 6.61 |
| bank step 7 to 8 | 6.76 | 5.75 | 7.43 |
| reach toward a longer high time, codes 4 to 0 (ps) | 81.3 | 68.7 | 75.6 |
| reach toward a shorter high time, codes 4 to 8 (ps) | 87.7 | 68.9 | 85.3 |
| fine range, codes 0 to 31 (ps), before the change | 106.86, 110.99 | 96.39, 102.01 | 96.48, 99.90 |
| mid code against the input (ps), before the change | -2.1, +8.6 | +3.4, +13.3 | +6.0, +14.3 |
| largest fine step (ps), before the change | 3.56, 3.76 | 3.32, 3.39 | 3.21, 3.40 |

The figures before the change are the duty bench's in CI of 492e44b (extracted delay core).

## What it costs

The always-off units and the longer wire across 54 units on the falling ramp slow that ramp, so
the fine range shrinks by 3.4 to 5.5 % and the largest fine step by 2 to 6 %. The unit, its step
and the 31 fine codes are otherwise unchanged. Without the always-off units the mid code would
sit about 60 ps short of the input at tt, and a 45 % clock would spend three or four of the
bank's four codes on centring alone, leaving nothing for mismatch. A unit whose plate is held
above ground while it is off (for example a high-value resistor to vdd) would remove the off load
at its source, shrink both ramps and give back the range, but it changes every fine unit and was
not tried.

## In the duty bench

The duty bench sweeps the bank at fine code 16 over codes 0, 3, 4, 5, 7 and 8 and prints the
least and most bank step in fine steps, the reach either side of the reset code in ps and in fine
steps, and the fine range's centre and span (`dcc_fine_centre_ps`, `dcc_fine_span_ps`). At tt
(tree of 4eb099d), ss and ff (tree of 2f7efb7), nominal, it read:

| Figure | tt_025C_1v80 | ss_100C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| bank step, least and most (fine steps) | 5.80, 6.92 | 5.25, 5.81 | 6.02, 7.49 |
| reach toward a longer high time (ps, fine steps) | 83.69, 24.28 | 70.35, 22.63 | 76.63, 24.62 |
| reach toward a shorter high time (ps, fine steps) | 89.83, 26.06 | 69.56, 22.37 | 86.26, 27.72 |
| fine range centre, span (ps) | +0.40, 106.87 | +3.35, 96.39 | +5.96, 96.48 |
| held duty code, bank | 23 + 1/2, 3 | 26 + 1/2, 3 | 21 + 1/2, 3 |

A nominal 45 % clock now ends its first search at 28 or above at every corner and trains one bank
code down, which costs 1.16 us of training (14.40 us). The samples and the 55 % clock are in the
duty mismatch samples note and the note on the 55 % clock after the extraction.
