# Duty bench: the CML clock's wire loads

In the lane the CML clock (`ck1gp`, `ck1gn`) carries 15 fF of wire in `dewtap_tx` and 20 fF in
`dewtap_loops` besides the duty sense and the mux. The duty bench's decks carried the sense and the
mux but neither wire, so they loaded the clock buffer 35 fF a side less than the lane does. The
decks now carry both wires, as the model's block decks do.

With the wires the duty loop trains to the same code and the pad reads more even/odd mismatch at
ss_100C_1v71. Duty bench runs at ss, nominal, schematic with estimated wire loads, all holding
duty code 26 with its half step at bank 4:

| Deck | Delay loop read at | `ui_mismatch_ps` | `ui_mismatch_raw_ps` | `ui_mismatch_p2_ps` |
|---|---|---|---|---|
| without the wires | 4, 36, 44, 60 | 10.85 | 48.14 | 4.78 |
| with the wires | 4, 32, 60 | 14.25 | 45.31 | 5.97 |
| with the wires | 4, 36, 44, 60 | 14.29 | 42.37 | 6.10 |

At tt_025C_1v80 the same change gave 3.36 ps against 4.20 ps. The wires do not move the sense's
balance (the duty loop's curves at codes 0 to 31 agree within 0.16 mV), so the 3.4 ps come from
the clock's edges at the mux and beyond, which the sense does not see. The model's clock deck,
loaded the same way, reads 0.90 ps of even/odd at the mux output at the same code at ss, and the
duty bench's own pad deck reads -1.80 ps there. The rest arises in the delay line, which turns the
mux output's two unequal edges into a difference of crossings (see the note on the duty row at ss
and the mux's output edges). With s0 at four units and a 277 ohm level shift in the clock buffer,
the bench that loads the clock as the lane does reads 5.09 ps at ss.
