# Wake deck: the bias and tuning DAC into the lane's loads

The first wake deck instanced the whole of `dewtap_tx` from a zero supply, with the bench clocks held still and a meter on each bias output, so that every block loaded the bias exactly as in the lane. At tt_025C_1v80 it ran 618 CPU seconds and reached only 370 ns of the 4 us run before it stopped on `Error: 29338.4 out of range for cosh` and a singular matrix at a varactor's internal plate in the delay core. Started with `uic` instead, it stopped at the first time point on the same cosh error in the duty corrector's half-step varactor. The kit's `cap_var_lvt` does not survive a start from zero supply in the whole lane, and the cost alone rules it out for the model bench.

The deck in `benches/wake.py` runs the bias and the tuning DAC on transistors, and builds each output's load from the netlist that it is given. It walks the lane's top level to every block on a bias output, flattens that block and keeps the kit devices on the net: the consumer's diode, the gates of its mirrors and the wiring (extracted wiring too, for the delay core). Kit resistors lead on to more gates, as in the duty corrector, whose tails sit behind 20 kohm filters, so the walk follows them. A kept transistor's other terminals go to its rails, an nfet's drain to vdd, so it stays saturated and loads the net with its own gate. The tuning line feeds only varactor wells through 60 kohm and more, which settle within about 10 ns, so its load is its wiring. A varactor found on a bias net stops the deck rather than being dropped. The deck holds 13 waves and runs in about 2 CPU seconds.

The run starts from an operating point at zero supply, so the constant-gm cell must leave its zero-current state through its start-up device. To see that the deck catches a cell that cannot start, we removed `xmsu3` (the device that pulls the cascode gate down) from scratch copies of each corner's cell netlist. The line and replica outputs then stay at 0.026 uA (tt) and 0.0005 uA (ff_n40C_1v89) to the end of the run, and the settling measurement stops with `ib_line never started`. At ss_100C_1v71 the cell still starts, from its own leakage at 100 C, 0.67 us after supply good, and settles 0.70 us after it, which the model bench would add to `wake_us` because the logic's first decision comes 0.24 us after reset. With the start-up device the cell reaches half its current 0.29 to 0.33 us before the ramp ends at every corner.

## Wiring between two of the deck's nets

On the redrawn delay core the extraction holds 157 fF between the block's bias input and the
tuning line (`Cw198 ibias vtune`, where the core's bias line runs beside the tuning line). The
walk put that capacitor in the load of `ib_core` and again in the load of `vtune`, each time with
its other end grounded, and ngspice stopped on the second copy (`cxcore_cw198 0 vtune 1.5725e-13:
device already exists`), so the model bench failed in its wake deck at every corner (scratch run
of the model bench at tt_025C_1v80 on the four-finger block; the CI rehearsal of a5acb74 never
reached the model bench). The walk now keeps the names of the lane's nets that the deck holds, and
a capacitor between two of them is written once, between both loads, so the coupling moves the
tuning line when the bias line starts as it does in the lane.
