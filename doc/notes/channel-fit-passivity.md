# Channel fit passivity near DC

At DC a leg is a plain series resistance, because the dielectric has no DC conductance. Its even mode then reflects fully, so the largest singular value of S is exactly 1 at DC and the fit has no margin there. The fits we ran with `enforce_dc` off overshot it by 4e-6 to 3e-5 from DC up to between 3.5 and 7.5 kHz.

scikit-rf's passivity enforcement samples the model on a linear grid (200 points to 12 GHz), which cannot see a band that narrow. It fixed one fit, but after a change that only reordered the arithmetic of the shunt admittance it reported failure with a band left at 65 to 83 kHz. We now scale the whole fitted model by 1 - 1e-4 (0.001 dB) and check it with scikit-rf's passivity test, which finds violation bands from the model's state-space matrices rather than from samples. The netlist command stops with an error if the scaled model is still not passive.
