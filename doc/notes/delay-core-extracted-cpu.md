# Delay core: the extraction's fingers and the benches' CPU

The first line bench on the extracted delay core had not finished after its 20 minutes at tt. The delay-loop deck alone took 9 minutes for one code's transient, where the schematic took about a minute for the whole deck.

Magic extracts every finger as a device of its own, so the block's 268 matched devices became 1026 instances (440 nfet_01v8, 232 pfet_01v8, 156 lvt, 96 varactor fingers), against about 300 in the schematic, where an array is one instance with m. ngspice evaluates each instance, and with the flat block's 1173 capacitors the matrix also grew.

`tools/merge_fingers.py` now rewrites the extraction for the benches. Transistor fingers of one size on the same four nets become one instance with m and mult, as the schematics write arrays, with the mean junction area and perimeter so that the total junction capacitance stays. Capacitors, resistors, MIMs and varactors stay as extracted. The varactors stay split because the kit multiplies their draw by vm, which the sign-off's match does not read, and the stage's schematic now lists each varactor finger too. The result has 352 instances. `make layout` writes it, and both configurations name it with `extracted`, so signoff matches it against the schematic before any bench reads it. The core bench gave the same figures to the last digit on both netlists (flatness 1.326 dB, vtune 1.2648 V at tt) and took 14.4 s of CPU against 25.

On the redrawn block (one bias chain, one-way stage) the merge turns Magic's 899 extracted devices into 356 and keeps all 1029 capacitors, 5299.58 fF in both netlists (`make layout` of commit f0de15e).
