# Benches no longer share ngspice runs

The model, lane, duty and line benches each train the loops before they measure anything, so at
one corner they ran the same delay loop deck, the same comparator deck and, for the first three,
the same duty loop decks. For two revisions a module (`benches/spice_cache.py`) kept every ngspice
run of those benches inside one sign-off run, keyed by a hash of everything ngspice read, and a
bench that met a key already run copied its output files instead of running the deck again.

That broke a rule of the project: benches share no results, and nothing writes a cache. A kept run
is a shared result however exact its key, because one bench's figures then rest on a run made in
another bench's folder. It also hid the true cost of CI. CI of fb095c3 read 212 bench CPU minutes
with the module, where the same benches cost about 300 without it, and about 150 minutes of wall
time on a 2-core machine against CI's limit of 120.

The module, its tests and every call to it were removed. Each bench now runs every deck that its
own figures rest on, in its own run folder, and keeps nothing for another bench or a later run.
The CPU came down inside the benches instead, where the loops are characterised from their
equations with short runs (notes on the delay loop's plant and the duty loop's plant).

The one finding of the module's work that still holds is why a bench's cell netlist can differ
from another's without moving a loop deck. Each bench's netlist holds only the cells that its
`[[bench]]` entry lists, and cells that no instance line reaches are never expanded, so they draw
no mismatch. In CI of 8a640ed the line and duty benches, whose netlists differ, wrote
byte-identical delay loop waves at all four codes in each of the three samples at tt_025C_1v80.
