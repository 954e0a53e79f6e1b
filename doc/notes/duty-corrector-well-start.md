# Duty bench: the corrector's unit wells at the start of each run

Every unit of the corrector (`dcc_unit`) hangs its varactor well on a 300 kohm resistor to
vtune, and the well follows its ramp through the varactor. The operating point holds every well
at vtune, which is the settled mean only for a ramp that never moves. Once the ramps run, each
well's mean sits away from vtune by its own share of the ramp's mean drop and relaxes back with
the well's time constant, and the corrector's high time drifts while it does. The duty bench's
runs are a few ns long and each starts from its own operating point, so every figure read from
them (the sweep, the loop's characterisation and the pad) was taken on a corrector that had not
settled.

## What was seen

A scratch run of the duty bench's pad deck at ff_n40C_1v89 (delay loop code 43, duty code
27 + 1/2, bank 4, preset P2, 16 ns, schematic with estimated wire loads, nominal) read the
corrector's high time period by period, and the wells' one-period means:

| Time (ns) | 2 | 4 | 6 | 8 | 10 | 11 |
|---|---|---|---|---|---|---|
| corrector high time (ps) | 497.6 | 499.6 | 501.2 | 502.5 | 503.6 | 504.0 |
| unit 1 well, switched on (mV above vtune) | +32.7 | +27.5 | +22.8 | +19.0 | +16.0 | +14.6 |
| unit 31 well, switched off (mV above vtune) | +73.3 | +48.3 | +32.2 | +21.4 | +14.3 | +11.7 |
| held bank well (mV above vtune) | -35.4 | -30.1 | -25.5 | -21.3 | -17.7 | -16.2 |

The switched-on wells relax with about 11 ns and the switched-off ones with about 5 ns. The
corrector's high time rose by 6.4 ps from 2 to 11 ns and by 7.6 ps by 15 ns, and the pad's
even/odd mismatch moved from 15 to 38 ps over the same run. The bias filters of the cells and
vtune stayed within 0.4 mV. The falling-edge ramp sits at its foot at the operating point, because
the still bench clock leaves that cell measuring, so its wells start below their settled mean,
and the rising-edge ramp sits at its reset level, so the held bank's wells start above it.

In the duty bench this shows in two ways. The loop is characterised 3.4 ns into each run, while
the pad was read from 4 to 11 ns, so the pad saw a clock several ps of high time away from the
one the logic was trained on. In the lane, where the corrector runs for good, every well sits at
its settled mean, so neither reading was the lane's.

## Fix

Each run now starts every unit's well where its settled mean puts it, vtune plus the unit's
share of its ramp's mean drop below the operating point. The share is read by least squares
between a unit's well and the falling-edge ramp over the last period of two short runs with the
wells at vtune, unit 31 switched off at code 0 and unit 1 switched on at code 31. The same runs
give each ramp's mean drop, along the code for the falling-edge ramp. The starts go into the
corrector sweep, the loop's characterisation, the held-code runs and the pad runs. In the pad runs
the corrector's high time then moves by 0.3 to 0.9 ps over 10 ns instead of several ps, and the
sweep reads 12 to 17 ps more high time at every code than before.

## The line's varactor wells

The line's stages carry the same kind of well, 60 kohm with about 600 fF, which is near 36 ns
and far longer than a pad run. At the operating point the mux sends h1's output, so the line's
wells start wherever that latch sits. Starting all the mux latches at the static lanes' levels
started the line from a static input, and at ff that read 36.97 ps of pulse-width distortion at
P0 against 7.35 ps with the latches at their metastable point (duty bench, nominal, schematic,
before the corrector's wells were started settled). The metastable start was not repeatable
either: the same pad run at tt read +3.33 ps of even/odd mismatch after another run in the same
ngspice session and -3.44 ps on its own. The pad runs now start the capture latches at the lanes'
levels and h1 balanced, so the line starts from a balanced input.
