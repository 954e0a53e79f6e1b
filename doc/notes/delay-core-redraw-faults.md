# Delay core redraw: faults met on the way

The redrawn block met these faults before its first clean LVS and rule check. Each was found by LVS, by the sign-off's check on nets joined only through the substrate, or by one of the two rule decks.

| Fault | Cause | Fix |
|---|---|---|
| drvp shorted to vss in the stage | the metal1 loop that joins the level follower's two gate rows ran 0.05 um inside the first source/drain stripe, which is its drain on vss | the loop runs outside the follower's guard ring |
| the replica's vss reached the rest of vss only through the substrate | the only vss pins were on the line's metal5 strap, and the replica's rails met the line's through the stage cells' own labels alone | pins on every strap at both edges, and the two rows' vss rails joined on metal2 at the right end |
| the dummy stages' and the reference's MIM bottom plates left open | the kit's via4 generator draws nothing in a box under 1.18 um, and says so only on stderr | every via4 box is 1.18 um, and the straps are wide enough to hold its metal5 pad |
| capm.11 on the fixed tuning MIM | a metal3 wire onto a MIM's bottom plate fails when it lies within 1.34 um of the top plate, even when it touches the plate, and no via may sit under the top plate (capm.8) | every bottom plate is reached through the generator's own via3 strip on metal4 |
| rpm.2 between the two 0.35 um bias resistors | their implant reaches past the generated cell, so 1.5 um between the cells is not enough | the two resistors sit on either side of the varactors |
| LU.2 on the input followers and the pair | the signal row's n-diffusion reached 15.6 um from the centre tie | a 1.2 um tie under the vss rail and the signal row 0.2 um lower |

One fault of the design is still open. Each drain carries 25.7 fF of wiring besides its own MIM's plate overlap, against a target of 15 fF (see the delay core layout note, section Drain capacitance). A metal5 strap along the edge of the drain MIM's top plate had added about 2.5 fF, so the MIMs now sit clear of the straps. The next step is a shorter pair zone, for example with the level followers and their current sources moved under the series MIM, so the drain's metal2 run shrinks.
