# A circuit fault that moves a model row

The model bench runs the logic on loop curves that it measures on transistors, so a circuit slip
in a loop block should show in its training rows. The fault must turn a passing row into a
failing one, and it reruns the model bench at every corner.

The first slip tried was a multiplier filter capacitor ten times too large (15 pF instead of
1.5 pF). It was not caught: training still ended ready in 13.43 us at typical with the delay at
507.2 ps. The training time is set by the logic's decision counts and waits, and a slow filter
only makes each decision lag behind its code, which the tracker and the 16-decision average
absorb. That patch no longer applies to the multiplier with its port gain stages and was removed.

The second slip is a multiplier whose chop drive takes its input from vss instead of the chop pin
(`tests/faults/gilbert_chop_unconnected.patch`). The replica port is then never swapped, so in
chop phase 1 the delay loop has only the logic's inversion and that phase's tracker runs to the
rail. The model bench stops after the first training, because the duty loop is characterised at
the held tuning code and a delay loop that did not lock gives none. In the sign-off run of the
fault at all three corners the bench ended with `the delay loop did not lock on the model
(dll_timeout, dll_rail)`, so `cold_training` had no figure. Sign-off counts a missing figure as an
error and not as the row going from pass to fail, so this slip is not entered as a fault either.
A slip that is caught this way must let training end ready but slowly, beyond 20 us, and none has
been found yet.
