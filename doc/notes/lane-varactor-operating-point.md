# Lane operating point and the kit varactor

The first whole-lane runs printed `Error: ... out of range for cosh` from the kit's `cap_var_lvt` model (in the delay line's tuning branch) while ngspice searched for the operating point. At tt it came from the first direct Newton iteration, and at ff_n40C_1v89 also from gmin stepping. The simulation recovered and the final operating point was sound, but an error line voids a run, so the lane bench failed.

The lane deck now skips the direct iteration and gmin stepping (`option noopiter`, `option gminsteps=0`) and finds the operating point by source stepping alone. With that, the operating point of the whole lane converged with no error line at all three corners (an `op` run of each corner's lane deck).
