# Channel S-parameters on a long line

The S-parameters of a leg were computed from its ABCD terms, with A = D = cosh(gamma l), in the usual conversion. With the length set for 18 dB at 1 GHz (1.75 m, 27 % longer than the 1.38 m line), Re(gamma l) reaches 363 at the top of the model's 500 GHz grid. cosh is about 1e157 there, so the product AD in the numerator of S12 overflowed and AD - BC came out as inf - inf. S12 was then NaN, the ABCD matrix that the model takes from scikit-rf went NaN with it, and so did the eye.

The same cancellation had already spoiled S12 at 1.38 m. AD - BC is exactly 1, but it was formed from two terms of order cosh squared, so S12 drifted from S21 above 3.6 GHz and was wrong by many orders of magnitude above 20 GHz (up to 3e108 where S21 is below 1e-100). Within the fit's band (0 to 10 GHz) the error was at most 3.4e-12.

Every ABCD term is now scaled by exp(-gamma l) in closed form, so A becomes (1 + exp(-2 gamma l)) / 2 and the sinh terms use -expm1(-2 gamma l) / 2. The line is symmetric and reciprocal, so S21 = S12 = 2 exp(-gamma l) / (2A + B / z0 + C z0) with the scaled terms, whose denominator stays of order one. S21 then goes to zero where it underflows instead of becoming inf / inf. At 1.38 m, S11, S21 and S22 agree with the former conversion within 2.2e-13 (relative) over the model's grid of 2^18 + 1 points to 500 GHz.

The tests compare a line terminated in its own Zc with S21 = exp(-gamma l) and S11 = 0, and a line between references of 30, 50 and 80 ohm with the closed form in its reflection Gamma = (Zc - z0) / (Zc + z0), at 4 times today's length and at 1000 m. The netlist fit reads S12 too, so its residues moved by about 1e-5 (relative) when it was built again.
