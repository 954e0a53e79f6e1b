# Delay loop at ss: a chop phase with no balance in a mismatch sample

In the line bench at ss_100C_1v71, sample 1, on the extraction of e429ebc, the delay loop's training
ended with the time-out and rail flags and `ready` low. The RTL held code 17, and the two-stage
delay there read 497.69 ps, so `delay_two_stage` still holds, but the lane would not train in this
part.

## Cause

The replica's mismatch in this sample puts its balance at code 17 (the plant's AC phase crosses
-89 degrees at code 16.7), low on the varactor's curve at ss, where the kit's varactor transition
sits 112 mV higher than at tt. There the loop's chopped product moves only about 0.3 mV a code
(1.34 mV at code 12, -1.63 mV at code 22), while the multiplier path in this sample carries a
6.5 mV offset. Each chop phase balances at the loop's balance plus or minus that offset over the
slope, about 20 codes either way, so phase 0 balances near code 33 and phase 1 would need a code
below 0. It runs to the rail and times out. The nominal lock and the other two samples at ss held
codes 22 and 27 + 1/2, and both phases found a balance.

## Fix

The lock at ss must sit where the product is steeper, or the offset must shrink. The lock at ss
moves most with the fixed tuning MIM (12 fF put it near code 11 and 8 fF near code 31 on the core
bench), but the three CI corners and the mismatch samples share one setting, and the spread over
the samples at ss is about 10 codes. A vref that follows the varactor's transition over the nmos
corner, as the note on the tuning range over the PVT ends proposes, would lift the ss lock without
moving tt, and a smaller multiplier offset would narrow the two phases' split. Neither is built.
