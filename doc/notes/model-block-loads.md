# Loads and presets of the model's block benches

Each block bench of the model loads its block as the lane does, and each tap is measured per unit with its own segment on, so that any preset can be modelled.

## Loads

| Deck | Block | Load in the bench, as in the lane |
|---|---|---|
| clock path | duty corrector | CML clock buffer and the 10 fF wire on `ck1g` |
| clock path | CML clock buffer | CML mux, duty sense, and the wires of `dewtap_tx` (15 fF) and `dewtap_loops` (20 fF) on each of `ck1gp` and `ck1gn` |
| clock path | duty sense | the 20 fF wires on its outputs |
| clock path | CML mux | delay line and the 10 fF wires on `serp` and `sern` |
| taps | delay line | pre-drivers on every tap, the 10 fF input wires and the 40 fF and 20 fF wires on `vtune` |
| taps | driver | pads, and the bench's 100 ohm termination, which the model replaces by the channel |

The wire loads are read from `dewtap_tx` and `dewtap_loops` themselves, so a change there reaches the benches, and a net that the benches expect and the top levels do not load fails the bench. The select and the comparator behind the sense are left out, because the sense's second section (20 kohm into 0.65 pF) keeps them from the clock. The sense starts with both sides at the clock's mean (0.8 V below the supply), so that while it settles it draws no differential current from the clock outputs, whose crossings it would move.

Before these loads the clock buffer carried the mux alone. At tt_025C_1v80, where the model bench held delay code 42.5 and duty code 29.5 both before and after, the model's even/odd figure at the mux (`duty_mismatch_ps`, twice DJ) read -26.73 ps on ed90c72 and -30.06 ps on f7b38ee with the sense and the wires (model bench, schematic with estimated wire loads, nominal). The duty bench's pad reading at the channel preset P2 was 0.23 ps at that corner in the CI run of f0e552e. At P2 the pre and post taps carry the other clock parity's edges to each pad crossing, which scales the mux's figure by about (21 - 3 - 8)/32 = 0.31 for small errors, and the duty bench holds its own code. The lane bench's near-end fit compares the model and the transistors at the same preset, code and bits (see the note on comparing the model with the lane).

## Presets

A preset with no units on a tap (P0, P1 and P3 have none on the pre-cursor, P0 none on the post-cursor) cannot move the output through that tap, so its step could not be measured. The tap deck now gives each tap's own driver its segment: the preset's units where it has some, and otherwise as many as the channel preset P2 gives that tap (3 pre, 8 post), taken from the main segment so that every driver still carries 32 units and its pads sit where the lane's do. The step is divided by the units that measured it, and the model weights each tap's step per unit by the preset's own units, zero included. The tests check every preset P0 to P3 for both.
