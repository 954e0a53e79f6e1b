# Delay loop plant: transients that fail under KLU on the one-chain core

On the drawn block of e429ebc the line bench's delay loop plant failed under KLU in every one of
the twelve runs at tt, ss and ff (nominal and three samples each), and the bench ran it again on
the default solver, as it does for any plant that fails. On the schematic of the topology commit
it failed in two of the four runs at tt. Each failure costs the KLU attempt (about 200 CPU s) and a
default-solver run that is slower than KLU, so the nine sample runs took 580 to 1090 CPU s, against
330 to 710 s for the schematic samples of the schematic commit.

## Cause

The KLU run stops in a pin transient with "Timestep too small ... trouble with node xcore.x8.p2",
after a run of "out of range for cosh" messages from another varactor. x8 is a varactor finger of
the line's first stage, and p2 is the kit model's node between its gate charge and its series
resistance. Since the one-chain topology, each varactor's gate sits on its own node (polyp,
polyn), held only by a 1 pF MIM to the drain and a 60 kohm resistor to vref, where before it was
the drain itself. We have not shown which step of the transient starts the run-away, nor why the
default solver gets through it.

## Fix

The delay loop's decks (the plant with its held-code points, the four-code loop deck and the held
deck) now carry no KLU card and run once on the default solver. In the CI rehearsal of a5acb74 every
one of the fourteen plant runs of the line and lane benches had failed under KLU and been run again
on the default solver, so the figures are those of the same decks and only the failed attempt is
saved. The fallback stays for any deck that asks for KLU. A `.nodeset` of every polyp and polyn at
vref in the loop decks, which might let KLU through, is not tried; the held-code points on the
default solver still cost about 1700 CPU s at tt.
