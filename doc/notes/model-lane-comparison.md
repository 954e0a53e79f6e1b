# Comparing the model with the transistor lane

The lane bench compares the model with the transistor lane on three figures, each from the same PRBS7 bits at the lane's preset (P2): the noiseless eye height (`model_eye_error_pct`), the noiseless eye width (`model_eye_width_error_pct`), and the near-end even/odd mismatch and pulse-width distortion of the counted bits. Eye height alone says little of the model's timing: 25 ps of duty mismatch moves it by 0.2 %, while it narrows the eye by 2.5 % of a UI.

## Near-end fit

Every near-end crossing between two counted bits is taken against its ideal time, the start of the bit it opens. The model of a crossing's time is a common offset, minus a quarter of the even/odd mismatch M where the bit it opens is even (counted from the first counted bit) and plus a quarter where it is odd, and minus a quarter of the pulse-width distortion D into a one and plus a quarter into a zero. Even bits then last T + M/2 and odd bits T - M/2 on average, and one-bits T + D/2 and zero-bits T - D/2, so M is the mean even UI less the mean odd UI and D the one-bit's length less the zero-bit's, as the duty bench defines them. M, D and the offset are fitted by least squares. A crossing where no edge was sent, a sent edge with no crossing, or fewer than 16 crossings (or fewer than four of a parity or a direction) fails the fit.

The lane fits its own near end (`near.txt`), and the model fits its near-end wave of the same bits, from the same Norton source into the channel's input impedance, with its own even/odd mismatch (`duty_mismatch_ps`). The figures are `near_even_odd_ps` and `near_pulse_width_ps` from the lane and `model_near_even_odd_ps` and `model_near_pulse_width_ps` from the model. With the FFE on, the pre and post taps bring the other clock parity's edges to each near-end crossing, so at P2 both readings show the mux's even/odd mismatch scaled by about (main - pre - post)/32, for the lane and the model alike.

## Figures

Lane bench at tt_025C_1v80 on f7b38ee, nominal, schematic with estimated wire loads, at the held delay code 42.5, duty code 29.5, bank 4 and P2:

| Figure | Lane (transistors) | Model |
|---|---|---|
| noiseless eye height (mV) | 143.4 | 140.5 (`model_lane_start_eye_height_mv`), 2.026 % off |
| noiseless eye width (UI) | 0.875 | 0.8438 from the lane's own start, 3.571 % off |
| near-end even/odd mismatch (ps) | -17.34 | -16.09 |
| near-end pulse-width distortion (ps) | 2.769 | 3.227 |

The model's even/odd figure at the mux was -30.06 ps, so the near end at P2 shows it scaled by about 0.54 in the model and 0.58 on transistors, against 0.31 for small errors in the design review's arithmetic (B4); the lane's duty note measured about 0.6 at larger ones. The model has no offset in its tap steps, so its pulse-width distortion comes from the FFE's data-dependent edges alone, and the transistors' 2.8 ps lies within half a picosecond of it. Only the eye width reads the model's timing directly, and it comes out two phase steps (2/64 UI) narrower than the 0.875 UI of the transistors.
