# Duty loop characterisation: a settled sense in a short run

The duty loop is characterised by reading the comparator input through `dewtap_loops` at codes 16
and 31 in both chop phases. The sense settles with a slow pole near 21 ns at tt and 27 ns at ss,
so a run that starts the sense anywhere but at its settled state has to wait many poles. The
first bench waited 40 ns in phase 0, toggled chop and waited 8 ns more, and still read a path
offset of +15 mV at code 16 and -3 mV at code 31, where a settled sense gives none.

## What was wrong

Three things kept the sense away from its settled state.

- The sense started from the clock means of the corrector sweep, and the sweep started its own
  sense at the operating point, with each first node at one of the two static clock levels. That
  sense drew up to 50 uA from one clock output and fed it into the other, so the sweep's clock
  levels (and their means) were off by tens of mV.
- The corrector's first falling edge comes about 0.85 ns after the bench clock's first fall,
  because no earlier edge exists. The CML clock therefore stays high for its whole first low
  half period, which puts about 55 mV of differential error on the sense's first nodes however
  well the run starts.
- A chop edge charge-shares the sense outputs with the select's nodes, and while the gates switch,
  both swap paths conduct for a moment. At code 16 the sense output fell from 44 mV to 5 mV within
  1 ns of the edge. In the training the logic waits 100 ns after each chop edge, which we
  estimate leaves about 0.1 mV of that loss, but a characterisation that reads phase 1 a few ns after the edge
  reads a fraction of the signal.

## What the bench does now

- The sweep starts both sense sides at the clock buffer's mid level, so it loads the two clock
  outputs alike, and the small pull that remains is taken out of the recorded clock with the
  ratio of the buffer's load resistor to the first sense resistor.
- The sweep also records the sense nodes. The sense is linear, so its periodic state follows from
  one settled period of each clock output. Its time scale at the corner is fitted to the sweep's
  record of the first nodes (1.00 of the drawn values at tt, 1.32 at ss). The start of each
  characterisation run is the sweep's own start plus the settled state's lead over the sweep at
  the settled period, taken back through the sense's decay, so the late first edge is included.
- Each code and chop phase runs from its own operating point with `chop` already at its level, so
  no chop edge falls inside a run. The corrector's output latch is started high in every run, the
  state that the bench clock's low level leaves it in, so that every run begins alike.
- The comparator input is read in the 100 ps before one strobe at 3.4 ns, and the decision 2 ns
  after it. The movement of the one-period mean over the last period before the strobe is printed
  as the drift.
- The pad runs start their sense from the same settled values, along the line through the two
  characterised codes.

## Attempts

Scratch runs at typical on the schematic with estimated wire loads, nominal, the delay loop code
40 and the present clock buffer, except the first row (the duty bench's own run before these
changes, delay loop code 43, first clock buffer). Comparator input in mV.

| Attempt | start of the sense | code 16, phase 0 / 1 | code 31, phase 0 / 1 | drift before the strobe (mV/ns) | CPU (s) |
|---|---|---|---|---|---|
| bench before | sweep's clock means, one run with chop at 45 ns | +41.09 / -10.36 | -18.27 / +11.63 | not read | 575 |
| 1 | periodic state of the corrected sweep clock, chop at 5.5 ns | +45.30 / -5.01 | -14.53 / +6.74 | -1.38 | not read |
| 2 | as 1, sweep sense at mid level, one run a phase | +42.86 / -42.86 | -16.97 / +16.97 | -1.44 | 111 |
| 3 | as 2, taken back through the sweep's start | +45.77 / -52.29 | -14.45 / +14.45 | +0.06 | 108 |
| 4 | as 3, corrector latch started high | +45.77 / -45.77 | -14.46 / +14.46 | +0.06 | 106 |

In attempt 3 the phase-1 run at code 16 started its corrector latch in the other state and took a
different start. In attempt 4 the two phases agree to 0.01 mV and the path offset is zero, as it
must be without mismatch. The CPU column is the loop runs alone, beside a sweep of 115 to 150 s. The drift is that of phase 0.

## Later

The benches now take the duty loop from the plant of the note on the duty loop plant, which reads
the sense and the select at the clock buffer's static levels. The loop deck above is kept for the
comparison that note describes, and the held-code and pad runs still start their sense as above.
