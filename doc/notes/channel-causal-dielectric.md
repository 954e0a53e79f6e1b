# Channel dielectric and causality

The backplane pair is an RLGC line whose conductance grows with frequency. Our first form of the shunt branch was G = w C tan(d) with a constant C. With the length set for 14.2 dB at 1 GHz, the FFT of its S21 gave a pulse that had already reached 9.8 % of its peak 200 ps before the line's delay. A vector fit with that delay taken out is causal and cannot follow such a precursor.

The shunt branch is now a wideband Debye (Djordjevic and Sarkar) capacitance with corners at 1 kHz and 1 THz, set to 136 pF/m and a loss tangent of 0.025 at 1 GHz. G still grows as f across the band, while the real part of C falls by about 4 % a decade (141, 136 and 131 pF/m at 0.1, 1 and 10 GHz). The skin term got the matching internal reactance, so the series branch is R_dc + R_skin(f) (1 + j) + j w L. With both changes the pulse before the delay stays below 1e-4 of its peak, which is the wrap of the FFT window.
