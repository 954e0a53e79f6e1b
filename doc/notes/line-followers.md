# Delay line: why every pair input is buffered

Each all-pass pair carries its tuning capacitance Ct from gate to drain. Seen from the gate, that capacitance is about 2Ct in series with Rd/2, so a pair driven straight from the previous stage's 624 ohm load forms a pole well below the all-pass zero, and four such stages make a low-pass filter. In the line every pair is therefore driven by a source follower, and Ct hangs on a low-impedance node.

We compared the two chains in one AC run at tt_025C_1v80 with the deck `benches/blocks/line_followers.spice`. Both chains use the same pair, loads and tuning branch, with vtune at the 500 ps point (1.24 V, code 36). The unbuffered stage has its degeneration raised for unity gain at 50 MHz, so that the loss shown is only the loading. Gain is taken from the line input, behind 50 ohm, to the fourth stage's drains.

| Four stages | 50 MHz (dB) | 500 MHz (dB) | 1 GHz (dB) |
|---|---|---|---|
| with followers (delay_line) | -1.6 | -4.0 | -8.5 |
| without followers | 0.0 | -11.1 | -20.1 |

The followers take 12 dB of the loss at 1 GHz away, which confirms the reason for them. They do not make the line flat. What is left comes from the followers' own gain and from the capacitance that hangs on each drain besides Ct (the next follower, the tap follower, the pair's junction and the wire), which comes to about a quarter of Ct. The note on flatness gives the numbers.

These figures are from the first-cut stage (one 624 ohm load, 20 um pair, 180 fF of Ct). The deck includes `analog/ap_stage.spice`, so it now runs the flat stage on the buffered side, and its `pair_only` copy keeps the first-cut sizes. The flat stage's own runs with and without its negative capacitance are in the note on flatness.
