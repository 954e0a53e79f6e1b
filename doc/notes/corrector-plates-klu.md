# KLU and the corrector's switched-off plates

In each unit of the duty corrector the plate between the fixed MIM, the series MIM and the switch
drain has no DC path while its switch is off, apart from the drain junction. The default Sparse
solver copes with that. KLU does not: at ff_n40C_1v89 the lane deck's source stepping stops with
`singular matrix: check node xtx.xdcc.xunit4.xcv.p2` and a cosh overflow in another unit's
varactor (scratch run of the lane deck at delay code 43 and duty code 23.5, nominal, schematic
with estimated wire loads, 7.8 CPU s to the failure). In the sign-off run of 8ff402c that sent the
lane bench down its whole fallback chain and onto Sparse, which took the transient to 1941 CPU s.

## A drawn keeper moves the step

We first gave each plate a DC path in the schematic, a res_high_po of w=0.35 and l=300 (about
300 kohm, the size of the well bias resistor) from the plate to vss in `dcc_unit` and
`dcc_half_unit`. The corrector sweep deck at tt_025C_1v80 (delay code 42.5, nominal, schematic
with estimated wire loads) then gave a largest step of 2.641 ps and a range of 81.97 ps, against
3.853 ps and 114.65 ps without the resistor. The resistor's poly-to-substrate capacitance puts
about 5 fF on the plate, so an off unit loads the ramp through its MIMs as well, and the step
(an on unit's load less an off unit's) loses a third. A res_xhigh_po of 1 Mohm would still put
about 2 fF there. To keep the range within 1 ps the plate may take only about 0.1 fF more to
ground, which no resistor of a megohm or more gives, so the units stay as they are.

## A shunt in the lane deck

ngspice's `rshunt=1e12` puts a 1 Tohm resistor from every node to ground. That is 1 pS, the
default gmin across every junction, and it draws 1.8 pA at the supply. With it the lane deck at
ff_n40C_1v89 passes source stepping and its first time points on KLU (scratch run to 0.3 ns, 37
CPU s). Without it, and on gmin stepping, the same deck stops at its first time point on KLU
(`Timestep too small; initial timepoint`, 38.8 CPU s), which is where the sign-off run went next.

The shunt is not free, because some operating points are soft. In the clock-path deck at
ss_100C_1v71 the tuning line sits at 1.082324 V on Sparse, 1.082251 V on KLU with the shunt and
1.082163 V on Sparse with the shunt. The extrapolated duty residual of that deck follows such
shifts strongly, and the model bench with the clock path on KLU and the shunt gave these figures
against the bench before (model bench, nominal, schematic with estimated wire loads):

| Corner | duty_mismatch_ps before | on KLU with the shunt | Clock part CPU s, before / after |
|---|---|---|---|
| tt_025C_1v80 | 12.23 | 12.33 | 198.5 / 101.6 |
| ss_100C_1v71 | 10.51 | 15.68 | 207.1 / 102.5 |
| ff_n40C_1v89 | 2.782 | 2.353 (lane bench's model part) | 191.6 / 105.9 |

The cycle differences before the extrapolation moved by only 0.05 to 0.4 ps, but at ss the
extrapolation turned that into 5.2 ps, so the clock-path deck stays on Sparse. The CPU column
includes the noise deck's new crossing search (see the note on the model bench's CPU), and the
runs after shared the machine with four to six other simulations.

So the lane deck still starts on KLU without the shunt, as before, and falls back to gmin
stepping where source stepping fails. Only where KLU then stops at the first time point does
`pulses.ngspice` run it on KLU with the shunt (source stepping first, then gmin stepping), and
only after that on Sparse. At tt and ss the lane's first two attempts are those it ran before,
so it runs as it did there (we did not rerun it at those corners). At ff the two failed attempts
cost about 47 CPU s.

The duty loop's decks (corrector sweep, loop runs and pad runs) start every code with a `reset`,
which drops the options set inside `.control`, so they would need an `.options` card. With
`.options klu rshunt=1e12` the loop deck at tt_025C_1v80 stopped at its first time point in two of
its four runs (`Timestep too small; initial timepoint: trouble with node dcc3`, cosh overflow in
units 9 and 12), and also with source stepping on the card. With shunts of 1e10 and 1e9 ohm one
run each had stopped the same way when we ended those runs. One loop run without the `reset`
passed on KLU (see the note on the model bench's CPU), but a run for each code would lose the
single mismatch draw that a sample keeps inside one ngspice run, so those decks stay on Sparse.

Note that the same `reset` also dropped `noopiter` and `gminsteps=0` in the delay loop, duty loop
and pad decks, so their operating points came from a direct iteration (with a cosh overflow
message) and dynamic gmin stepping, not from source stepping as their comments said. Those decks
now set no operating-point option at all and keep a reset only where a run's initial conditions
change (notes on the line bench's and the duty bench's CPU), so they find their operating points
exactly as before.
