# Model far-end gain on a long channel

The channel's S-parameters stay finite for any length (see the note on channel S-parameters on a long line), but the model still took its ABCD terms from scikit-rf's conversion of those S-parameters, where A = cosh(gamma l) comes back. Re(gamma) is 207 Np/m at the top of the model's 500 GHz grid, so past about 3.4 m (35 dB at 1 GHz) S21 underflows, the conversion divides by it, and the far-end gain turns to NaN. The first API test of a channel four times the benches' length stopped there, in the eye's bins, with "cannot convert float NaN to integer".

A channel other than the benches' own now hands the model its ABCD terms scaled by exp(-gamma l) from `channel.scaled_abcd`, and the far-end gain carries that factor in its numerator, so it falls to zero instead. The near-end gain has ABCD terms above and below, so the scale cancels there. The benches' channel keeps the scikit-rf path and a factor of exactly 1, so no figure of a bench moves. At 1.38 m the two paths agree within 8e-16 of the gain's peak.

The tests take a 20 m line (finite at every frequency, the DC divider through 2 R_dc l, zero at the top of the grid) and a closed eye at four times the benches' length.
