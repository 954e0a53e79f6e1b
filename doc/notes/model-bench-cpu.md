# CPU of the model bench's block benches

Beyond the loop characterisations, the model bench measures the taps and the clock path on transistors, trains the RTL twice in Icarus and computes the statistical eye. Both benches now print each part's CPU seconds as a figure (`taps_cpu_seconds`, `clock_cpu_seconds`, `training_dll_cpu_seconds`, `training_cpu_seconds`, `eye_model_cpu_seconds`, and one for each loop characterisation), and the lane bench adds `lane_transient_cpu_seconds`. In the lane bench every model figure carries the prefix `model_`.

The clock-path transient is most of what remains, and it is kept as it was, so the block benches and trainings still take about 176 CPU s at tt against the 60 s we aimed for.

## Figures

All figures are from tt_025C_1v80, nominal, on the schematic with estimated wire loads, at delay code 43 and duty code 25. The reference is the lane bench before these changes, where each deck's time is taken from the times at which its files were written. The new figures are the lane bench's own.

| Part | Before (CPU s) | Now (CPU s) | Change |
|---|---|---|---|
| tap decks (AC and transient) | about 61 | 27.8 | transient on KLU at a 10 ps step, six vectors saved |
| clock path (transient and noise) | about 164 | 142.4 | transient saves four vectors |
| two trainings in Icarus | 2.8 and 3.3 | not changed | |
| statistical eye and the rest of the model | 17.7 for the eye | 10.4 | time grid cached, the two shifts of an ISI step fused |
| whole model part | 236.6 | 180.6 | |

The same parts in the final lane bench at the other corners, at the codes that the last CI held (ss dll 37.5 and dcc 27, ff dll 43 and dcc 18), nominal:

| Corner | Taps (CPU s) | Clock path (CPU s) | Eye model (CPU s) | Model part (CPU s) |
|---|---|---|---|---|
| tt_025C_1v80 | 27.8 | 142.4 | 10.4 | 180.6 |
| ss_100C_1v71 | 28.2 | 149.1 | 9.8 | 187.0 |
| ff_n40C_1v89 | 21.5 | 112.4 | 10.2 | 144.1 |

The trainings' figures come from a test plant (linear loops with a balance at code 43.3) and not from the characterised loops. Their cost is mostly the Icarus build.

With the tap transient at 10 ps the tap steps moved by at most 0.002 mV per unit, their delays did not move, and the model's eye height went from 124.719 to 124.715 mV. The statistical eye gives exactly the same height as before.

## Clock path

The clock-path transient runs the duty corrector, the CML clock buffer, the mux and the delay line for 8.5 ns at a 2 ps maximum step, and its edges feed an extrapolation of the duty residual. That extrapolation magnifies small timing errors, so every attempt to shorten the run moved the figures it feeds.

| Attempt | CPU (s) | Duty mismatch (ps) | RJ (ps) |
|---|---|---|---|
| reference, 2 ps, Sparse | about 158 | 14.15 | 1.240 |
| 10 ps | 53.7 | 13.29 | 1.367 |
| 10 ps, `trtol=1` | 61.7 | 18.05 | 1.271 |
| KLU at 2 ps or 10 ps | | first time step fails | |
| 2 ps, four vectors saved | 136.1 | 14.15 | 1.240 |

Under KLU the run stops at its first time step, with the varactors' cosh out of range and the time step too small, because the duty corrector's switched varactor plates float at DC. About 16 to 25 s of each clock run is netlist expansion, most of it for the corrector and the delay line. A shorter clock measurement would need a duty estimate that does not extrapolate from a few cycles, and that is not done yet.
