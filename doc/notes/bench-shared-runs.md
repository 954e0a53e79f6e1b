# Benches share their identical ngspice runs

The model, lane, duty and line benches each train the loops before they measure anything, so at
one corner they run the same delay loop deck, the same comparator deck and, for the first three,
the same duty loop decks. The lane bench also reruns the model bench's tap and clock decks. In
CI of 8a640ed that repetition was about a third of the 285 CPU minutes: the delay loop deck ran
24 times for 12 distinct corners and samples, and the duty loop characterisation 12 times for 6.

`benches/spice_cache.py` now runs every ngspice deck of those benches. A run is keyed by a hash
of what ngspice reads: the deck with the run folder's path taken out, every project file it
includes, the header, the cells of the run's cell netlist that its instance lines reach, the
start-up files and the ngspice version. The kit's own files are keyed by their paths. The first
bench that needs a key takes the key's lock, runs ngspice and keeps the files that the run wrote
in its folder. Every other bench waits on the lock, copies those files into its own folder and
prints a line on stderr naming the run folder that it reused. Only runs that exit with 0 are
kept, so a failed run is always repeated. The kept runs lie in `shared_runs/` beside `spec/` in
the sign-off run's folder, which signoff empties at the start of every run, and a fault's run has
its own folder, so a patched cell never meets a run of the unpatched one. Outside a sign-off run
(no `SIGNOFF_DIR` of the form `RUN/spec/BENCH/CORNER`) nothing is kept.

The benches import the module by name, so every bench module that uses it puts `benches/` on
the path itself. At first only the bench scripts did, and `tests/test_model.py` failed when it
ran on its own, although the whole test run passed because an earlier test file had added the
folder.

## Why unused cells are left out of the key

Each bench's cell netlist holds only the cells that its `[[bench]]` entry lists, so the line
bench's netlist lacks the mux and the driver that the model bench's holds. A key on the whole
netlist would then share nothing between them. The cells that no instance line reaches are never
expanded, so they draw no mismatch and change no node. CI of 8a640ed showed this directly: in each
of the three samples at tt_025C_1v80 the line and duty benches, whose netlists differ, wrote
byte-identical delay loop waves at all four codes and byte-identical comparator timing.

## CPU

The benches' CPU figures count only their own ngspice runs, so a bench that reused a run prints a
smaller loop or clock part than the bench that ran it, and the sum over the benches is the CPU
that the run took. In a scratch run of the four benches side by side at tt_025C_1v80 (these benches
on the cells of 8fb705c) the line bench ran the delay loop deck, the duty bench the comparator
and the model bench the duty loop, tap and clock decks, and the lane bench reused all of them: its
model part took 28 CPU s against 696 s in CI of 8a640ed, and it gave the same eye (143.4 mV), bit
errors (0 of 127) and model error (1.974 %) as that CI run.

CI of e7286ff on a clean clone, 8 cores, schematic:

| Bench | Runs | CPU minutes, 8a640ed | CPU minutes, e7286ff |
|---|---|---|---|
| lane, with the model part it ran first | 3 | 93 | 94.3 |
| model | 3 | 38 | 0.6 |
| line | 12 | 77 | 49.3 |
| duty | 6 | 78 | 45.0 |
| the fault's model bench | 3 | 8.5 | 8.8 |
| in all |  | 294 | 198 |

Without the fault's runs the two CI runs took 285 and 189 CPU minutes. The line bench's figure also
drops the held-code check in its nine samples, and the duty bench's the pad runs of the two samples
that end without ready. CI took 2493 s against 3081 s.
