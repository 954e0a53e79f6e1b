# Duty residual of the clock bench still settling

The model's DJ and its even and odd bit widths come from the clock bench, which runs the 45 % bench clock through the duty corrector, the CML clock buffer and the CML mux into the delay line, with a one on lane 0 and a zero on lane 1. With the corrector that has the delay stage's copies in its ramp cells, the mux output's high time still grows by about 1 ps a cycle after 7 ns. At tt_025C_1v80, delay code 40 with its half step and duty code 16, the cycles from 3.5 to 7.5 ns gave lane-0 minus lane-1 widths of -86.6, -84.3 and -82.3 ps, and a 20 ns run still moved from -71.0 to -68.7 ps over its last four cycles. So the figure that an 8 ns run reads at its end is about 18 ps off the settled one, and a 20 ns run costs 260 s of CPU, more than the model bench can spend.

The bench now takes the last three cycles of an 8.5 ns run as m_inf + a r^k and extrapolates (Aitken's delta-squared). It returns the last cycle when the change is below 0.2 ps a cycle, and it fails when the changes do not shrink. The 8.5 ns run extrapolates to -64.7 ps and the 20 ns run to -63.8 ps, so the two agree within 1 ps, although the drift is not a single exponential (its ratio went from 0.89 a cycle early to 0.95 late). Note that the lane's counted bits, from about 16 to 80 ns, see the residual while it is still moving by a few ps.
