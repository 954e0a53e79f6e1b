# Channel vector fit at low frequency

The netlist is a vector fit of one leg with the delay taken out, followed by a lossless T line. Two settings of the first fit gave large errors below the band that matters for the eye, and both were changed.

With scikit-rf's `enforce_dc` on, the DC point is placed on the constant term. On the linear grid (0 to 10 GHz in 10 MHz steps) that left an error of 0.02 to 0.04 in the fitted S11 from 1 MHz to 1 GHz, larger than S11 itself above 100 MHz. The fit now runs with `enforce_dc` off.

The skin term makes S21 fall steeply below 10 MHz (0.879 at DC, 0.817 at 10 MHz), and the linear grid has no point between DC and 10 MHz. An AC run of the netlist showed an S21 error of 0.012 at 1 MHz. Adding 31 log-spaced points from 10 kHz to 10 MHz brought the worst S21 error of the netlist in an AC run from 1 MHz to 10 GHz to 7e-4.
