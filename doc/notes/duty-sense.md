# Duty sense: two-pole filter and the clock's own shape

The sense low-passes the CML mux clock with two RC sections of about 12 ns each (6 kohm and 2 pF, then 20 kohm and 0.65 pF), all of res_high_po and cap_mim_m3_1. The first section has the low resistance and the large capacitor so that the second barely loads it. A 230 kohm pull-up to vdd on each output lifts the common mode by 8 % of the headroom, because the first clock buffer's common mode was 0.89 V at ss_100C_1v71, just under the comparator's 0.9 to 1.4 V. The mirrored-edge buffer crosses at 0.993 and 0.922 V on its two edges at ss (the CML mux's design bench, see the note on the mux edges). `outp` follows `ckn`, so `outp - outn` rises when the high time is short, which is the sign the duty loop needs in chop phase 0.

`benches/blocks/duty_sense_tb.spice` drives `clk_cml` from a 1 GHz clock behind 50 ohm at 450, 500 and 550 ps of high time and loads the sense with a transmission gate into a comparator input pair. The strobe is taken 0.4 ns after a rising edge of the bench clock. These runs used plain ngspice, without signoff's `set ngbehavior=hsa`. The table was measured before the output pair was swapped, so the signs of the DC values and of the sensitivity are reversed in the present sense.

| Corner | sensitivity (mV per ps of UI mismatch) | ripple pk-pk (mV) | ripple at the strobe (mV) | settling to 1 % (ns) | output common mode at 500 ps (V) | DC at 500 ps (mV) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.54 | 0.26 | -0.08 | 106 | 1.10 | 14.6 |
| ss_100C_1v71 | 0.59 | 0.47 | 0.08 | 136 | 0.95 | 9.0 |
| ff_n40C_1v89 | 0.47 | 0.33 | -0.15 | 79 | 1.29 | 15.0 |

The ripple at the strobe is at most 0.15 mV, about 0.3 ps of UI mismatch, inside its 0.5 ps line of the duty budget. Settling to 1 % of a step takes up to 136 ns at ss, longer than the 100 ns decision wait. What is left of one code step after 100 ns is below 0.1 mV, so the trackers do not notice it, and only a search decision within a few codes of the balance can be taken on a stale value.

## The clock's shape reads as duty

With a 500 ps input the sense still reads 9 to 15 mV, 15 to 32 ps of UI mismatch. The zero crossings of `ck1gp - ck1gn` give 506 ps of high time at tt, which accounts for 7 mV. The rest comes from the shape of the edges. At tt the differential clock spends 456 ps above +0.5 V and only 422 ps below -0.5 V, so its mean leans positive even where its crossings are balanced. The loop nulls the mean, not the crossings, so it held the CML clock about 7 ps of high time short of the crossing balance at tt. That is about 14 ps of UI mismatch at the clock against the 3 ps line for CML clock level mismatch in the budget. The cause lay in `clk_cml`, whose two gate drives did not switch the pair symmetrically. The present buffer drives its pair gates from matched inverters behind cross-coupled keepers, and its mean lies 0 to 2.5 ps of high time from the crossings over the corners (see the note on the CML clock buffer's duty offset).
