# A circuit fault that moves a model row

The model bench runs the logic on loop curves that it measures on transistors, so a circuit slip
in a loop block should show in its training rows. The fault must turn a passing row into a
failing one, and it reruns the model bench at every corner.

## Slips tried

The first slip tried was a multiplier filter capacitor ten times too large (15 pF instead of
1.5 pF). It was not caught: training still ended ready in 13.43 us at typical with the delay at
507.2 ps. The training time is set by the logic's decision counts and waits, and a slow filter
only makes each decision lag behind its code, which the tracker and the 16-decision average
absorb. No slow plant can push a training that ends ready past 20 us either, because the
sequencer's own time-outs (64 cycles for the preset, 960 for the delay loop and 672 for the duty
loop, at 8 ns) end it within about 14 us. That patch no longer applies to the multiplier with its
port gain stages and was removed.

The slip that is entered is a multiplier whose chop drive takes its input from vss instead of the
chop pin (`tests/faults/gilbert_chop_unconnected.patch`). The replica port is then never swapped,
so in chop phase 1 the delay loop has only the logic's inversion, that phase's tracker runs to the
rail, and training ends with the delay loop's time-out and rail flags.

## A training that ends without ready

At first the model bench stopped at that point with an error and printed no `training_us`.
Sign-off counts a missing figure as an error and not as the row going from pass to fail, so the
fault was not caught. An infinite figure is no help either, since sign-off takes only one finite
number as a value.

The harness now watches `ready` on for 40 us from the start of training (twice the limit) whenever
training ends without it. The bench then prints that span as `training_us`, with
`training_ready = 0` and the flags, and says on stderr that the figure is a lower bound. The eye
and the transistor lane are not run, because no code was held to run them at, so their rows have
no figure and show as errors.

With the patch, `signoff sim` of the model bench at tt_025C_1v80 (schematic, nominal) printed
`training_us = 40`, `training_ready = 0` and `training_flags = 3` (dll_timeout and dll_rail) in
68 CPU s, and judged cold_training as missed at 40 us against 20.

In the first clean-clone CI run with this fault the model bench at ff_n40C_1v89 stopped in the
delay loop's characterisation instead. With the chop drive on vss the chop edge moved the input by
only 0.41 mV (-23.30 mV before it, -22.89 mV after it settled, at code 60), so the share of that
step left 30 ns after the edge read as -0.25 and the bench refused it as a settling that no filter
gives. A chop edge that moves the input by less than 1 % of the code swing now counts as settled.
With that, the fault's model bench printed `training_us = 40` at all three corners (signoff sim,
schematic, nominal, 67 to 70 CPU s each).
