# Delay core: a second GDS lost the resistors' implant

With the block and its stage cell written as two GDS files in one Magic run, the second file came out with almost none of the high-poly resistors' implant layer (86/20, 2.6 um2 against 277.9 um2). Its five stage resistors then extracted as res_generic_po, so that cell failed LVS, and the KLayout deck flagged rpm.1a on the scraps that were left. Swapping the order moved the fault to the other file. The stage written alone was correct, which points at Magic's GDS writer reusing the subcells' generated layers from the first write.

The script now writes one GDS, `build/layout/delay_core.gds`, which holds the block and its stage cell, and both sign-off cells read it. Both pass LVS and the KLayout deck.
