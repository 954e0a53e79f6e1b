# Block benches: operating points and the clock crossing sweep

Three failures of the model's block benches, met in the first sign-off run with every loop block
in place (schematic, estimated wire loads).

## Tap steps after the AC run
The tap deck ran `ac` and then `tran` in one ngspice run. At tt_025C_1v80 the second operating
point, found by source stepping for the transient, stopped on the kit varactor's cosh overflow in
the fourth stage (`1116.12 out of range for cosh`), although the first one, for the AC run, had
converged cleanly. The same deck with the transient alone converged with no message in 54 s. The
two analyses now run as two decks (`taps_ac` and `taps`).

## No operating point at ff
The clock-path transient at ff_n40C_1v89 stopped with `source stepping failed` and
`Transient solution failed`: the duty corrector's varactor units, whose switched plates float at
DC, leave a nearly singular matrix (`singular matrix: check node xdcc.xunit7.xcv.p2`). A 1 Mohm
keeper on each plate did not change it, because the singular node is inside the varactor model.
Gmin stepping (the deck without `noopiter` and `gminsteps=0`) converged, and the measured edges
were regular (rise and fall a cycle apart to within 0.5 ps). Every block bench that goes through
`pulses.ngspice`, the lane deck and the duty loop's decks (whose pad run at ff stopped the same
way) now run once more on gmin stepping where source stepping finds no operating point. In that second run the cosh overflow lines printed before the gmin
stepping completes are iteration messages and are not counted as failures. Every other error
line still fails the bench.

The lane deck runs on KLU, where these plates also leave a singular matrix. There it is run
again with a 1 Tohm shunt on every node before it goes to the default solver (see the note on the
corrector's plates and KLU).

## Clock crossing sweep at ss
The noise deck finds the CML clock buffer's crossing by a DC sweep of its input, and each DC point
costs a whole source-stepped operating point of the clock path (about 0.12 s). A 1 mV sweep over
the supply and a 1 uV sweep over 4 mV took 5,700 points, and at ss_100C_1v71 the run had used 11
CPU minutes without finishing. The sweep is now 5 mV over the supply, 50 uV over 20 mV and 1 uV
over 200 uV, about 960 points, and reaches the same 1 uV resolution at the crossing.

That still cost about 86 CPU s at tt. The search now starts with 100 mV steps over the supply and
then runs five sweeps of 21 points, each across two steps of the one before, down to 1 uV steps,
126 points in all. It finds the same crossing, balance and noise (see the note on the model
bench's CPU).
