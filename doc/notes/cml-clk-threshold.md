# CML clock buffer: duty offset from the input threshold

The buffer turns the CMOS clock into a true and a complementary gate drive for one current-steering
pair. With the usual PMOS of twice the NMOS width in the first inverters, their threshold sat below
half the supply, and at tt the CML clock had 515 ps of high time from a 504 ps CMOS input.
Resizing the transmission gate or the second inverter moved it by less than 3 ps.

We set the PMOS of the first inverters to 2.7 times the NMOS width. The CML high time is then
within 1.2 ps of the CMOS input at tt, 7 ps below it at ss_100C_1v71 and 2.4 ps above it at
ff_n40C_1v89.

## Edge symmetry

The duty sense reads the mean of the CML clock, and the mux switches at its crossings. The two
agree only when the falling edge of `ckp - ckn` mirrors the rising edge. In the first buffer the
true gate came from two inverters and the complement from one inverter and a transmission gate.
Their rising and falling edges differed, so at one clock edge the pair gates overlapped and at the
other they left a gap. The differential rising edge started early and finished fast, while the
falling edge started late and ended in a slow tail. The mean then read 6.7 to 7.1 ps more high
time than the crossings, at every corner, which the loop would have turned into 13 to 14 ps of
UI mismatch.

The buffer now splits the clock into two nodes as before, aligns them with a pair of cross-coupled
keepers of a quarter of the split drive, and drives each pair gate from its own inverter of the
same size. Each edge of the CML clock is then made by the same pull-up and pull-down devices,
one on each side, so the two edges mirror each other. The inverter after `true1` got a PMOS of
2.7 times its NMOS, as in the first stage, which brought the crossing high time back to within
0.2 ps of the old buffer at tt.

The table is from a scratch deck with the bias block, `clk_cml`, `cml_mux2` on a static 1/0
pattern and 20 fF on each clock output, driven from a 1 GHz clock behind 50 ohm through three
inverters (the last the size of the corrector's output driver), with 500 ps of input high time.
The duty sense was left off, because from the operating point its first nodes sit at the two
static clock levels and load the outputs unevenly for tens of ns. The mean is turned into high
time with the settled levels of the differential clock. Schematic with estimated wire loads,
nominal.

| Corner | CML high time minus CMOS high time, first buffer (ps) | same, present buffer (ps) | mean minus crossings, first buffer (ps of high time) | same, present buffer (ps) | mux output even/odd minus clock even/odd, present buffer (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | -0.5 | +0.2 | +6.7 | +1.4 | +0.8 |
| ss_100C_1v71 | -6.3 | -6.8 | +7.0 | +2.5 | +4.4 |
| ff_n40C_1v89 | +3.3 | +3.7 | +7.1 | 0.0 | -0.5 |

With the present buffer a loop that nulls the mean leaves the mux output at -2.0 ps (tt), -0.6 ps
(ss) and -0.5 ps (ff) of even/odd mismatch, before the sense's own offset and the corrector's
quantization.

## Keepers without hysteresis

With keepers of 0.15 um length the split nodes latched. A DC sweep of the buffer's input at
typical (the model bench's noise deck with the bias block and the CML mux as load, schematic)
showed the CML output at -597 mV or +597 mV everywhere, with a rising trip at 0.893 V and a
falling trip at 0.883 V, so the model bench found no linear point at which to read the clock's
noise and stopped ("the buffer sits 597 mV off balance at the crossing"). The keepers are now
0.6 um long. Their loop gain stays below one, and the same sweep crosses zero continuously at
0.8875 V in both directions with a gain near 700. Keepers of 0.3 um still left a 0.5 mV band.

At ff_n40C_1v89 the same deck (from the lane bench's run at that corner, delay code 43) swept up
and down in 10 uV steps crosses zero at 0.89929 V both ways, so there is no hysteresis there
either, but the gain at the crossing reaches 17,000. The model bench divides the buffer's output
noise at that point by the clock's slew, so its RJ at ff grew from 1.29 ps rms with the first
buffer to 9.2 ps. In that deck keepers of 0.8 um lowered the output noise only from 152 to 139 mV rms, so
most of the gain does not come from the keepers. The RJ row is printed, not limited.

With the 250 ohm level shift that was tried and not kept (see the note on the mux edges) a smaller deck sweeps the buffer's
input up and then down: the bias block with diode loads on its unused outputs, `clk_cml` driven
from a DC source behind 50 ohm, and the CML mux with fixed lanes as its load. The crossing is found
on 10 mV steps, then 100 uV, then swept in 1 uV steps over 200 uV either side, upwards and then
downwards. Schematic with estimated wire loads, nominal.

| Corner | Crossing, up / down (V) | Gain at the crossing, 250 ohm | same, 310 ohm |
|---|---|---|---|
| tt_025C_1v80 | 0.887273 / 0.887273 | 108 | 64 |
| ss_100C_1v71 | 0.881605 / 0.881605 | 51 | 33 |
| ff_n40C_1v89 | 0.899287 / 0.899287 | 843 | 802 |

Both directions cross at the same input at every corner, so the buffer has no hysteresis. The
gain is the slope of `ckp - ckn` against the input at the crossing. This deck reads 802 at ff for
the buffer that gave 17,000 in the model bench's noise deck. We have not found where the two
decks differ.

## The lane's hand-off into the CML mux

The buffer with mirrored edges was first characterised in the duty bench only, which sends a
static 1/0 pattern through the mux, and it was merged before it ran in the whole lane. In the
sign-off run the lane at tt_025C_1v80 then sent 16 wrong bits of 127 at the near end, each a zero
after a one that took the one's level. Short lane runs at tt to 45 ns (the held codes, schematic)
gave:

| Clock buffer | Duty code | Near-end errors in 35 counted bits |
|---|---|---|
| mirrored edges, 0.6 um keepers | 27 + 1/2 | 8 |
| mirrored edges, 0.6 um keepers | 25 | 7 |
| first buffer | 27 + 1/2 | 0 |

The buffer was withdrawn for a while. The cause lay in the mux, which captured its lanes on the
falling edge of `ckp`, close to where mux4to2 changes them. The first buffer left 36 ps of hold
there at tt, and the mirrored one, 55 ps slower, put the edge on the transitions (see the note on
the CML mux's capture edge). The mux now captures on the rising edge, at least 368 ps from the
transitions on either side at every corner, and the mirrored-edge buffer is back in the lane.
