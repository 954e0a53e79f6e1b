# Duty row at ss: the mux's two output edges and the line

The duty loop nulls the mean of the CML clock, and the pad is read at the code it holds. With the
lane's wire loads on the clock (see the note on the duty bench's clock wire loads) the row
`ui_mismatch` read 14.29 ps at ss_100C_1v71 against its 12 ps limit. The mismatch comes from
the mux's two output edges, which differ in shape at ss, and from the delay line, which turns that
difference into a difference of crossings. s0 now runs four units, as h1 does, and the clock
buffer's level shift is 277 ohm instead of 310 ohm, which brings the row to 5.09 ps at ss.

## Where the mismatch arises

We reran the held pad run of a duty bench run at ss (code 26 + 1/2, bank 4, P0, commit 8fb705c,
schematic with estimated wire loads, nominal) with extra probes and read every differential node
with the bench's own `split_polarities`. Each figure is the lane 0 slot minus the lane 1 slot,
halved over the two patterns as the bench does. The edges are 20 to 80 % on the 1010 pattern before
the swap. The line's inner nodes are near-sinusoidal, so their edges are left out.

| Node | Even/odd (ps) | Pulse-width distortion (ps) | Rising / falling edge (ps) |
|---|---|---|---|
| CML clock `ck1gp - ck1gn`, high minus low time | -6.34 | | 62.9 / 63.8 |
| mux output `serp - sern` | -1.80 | +0.14 | 85.8 / 65.0 |
| line input follower `t0` | -4.03 | +0.14 | |
| first stage output `d1` | -13.77 | +0.71 | |
| main tap `t2` | -20.44 | -0.12 | |
| post tap `t4` | -5.91 | -0.28 | |
| main pre-driver output | -14.61 | -0.30 | |
| pad | -14.29 | -0.30 | 71.1 / 72.7 |

The crossings at the mux output are nearly even, but its two edges are not alike. On 1010 the
rising edge is the one that selects a0, on the falling edge of `ckp`, and it takes 86 ps against
65 ps for the edge that selects a1. The line is linear, but an edge that differs in shape comes
out of each stage as an edge that differs in time, which we take to be because its all-pass stages
delay the 1 GHz fundamental and the 2 GHz part of the waveform by different amounts. The mismatch grows to -20 ps at the
main tap, and the main pre-driver, which limits, passes about 70 % of it to the pad.

The unequal edges come from the mux. Each of s0 and h1 closes on the clock edge on which the
selector takes its output, and at that moment its track pair hands the tail to the hold pair while
the selector's own source swings under it. At ss the selected output keeps only 45 % of its swing
when s0 closes on the falling edge of `ckp`, where the clock crosses at 0.889 V, and 59 % when h1
closes on the rising edge, where the clock crosses at 0.943 V. The selector tail bottoms at 0.122 V
and 0.140 V on the same two edges, and the mux output crosses 51.6 ps after the falling clock edge
and 47.7 ps after the rising one. The lane's 35 fF a side of clock wire slows the clock's edges, so
the switches spend longer near the low crossing, which is why the wires added 3.4 ps at the pad.

We also looked for a 1 GHz disturbance on the shared nodes. Over two periods before the swap the
1 GHz part of `ib_line`, `ib_main`, `vtune` and `vcm` was below 0.13 mV and that of `ib_drv`
0.37 mV. Only the mux's own `ib_mux` carried 1.3 mV, from its tails. Note that the bench's supply
is an ideal source, so a supply disturbance is not covered here.

Note that the pad deck must be rerun with the `.spiceinit` that `signoff` writes into its run folder
(`ngbehavior=hsa` among others). Without it the same deck read 18.18 ps instead of 14.29 ps.

## Attempts

Each change was first tried on a scratch copy of the same held pad run, with the cells edited in
the copy and everything else (code 26 + 1/2, sense start, wells) left as the bench set it. These
runs move the mux and its clock without retraining the loop, so they only rank the changes.

| Change at ss, scratch pad run | Mux output rise / fall (ps) | Mux even/odd (ps) | Pad even/odd (ps) |
|---|---|---|---|
| none (s0 three units, 310 ohm) | 85.8 / 65.0 | -1.80 | -14.29 |
| s0 four units | 84.6 / 66.0 | -1.31 | -10.85 |
| h1 three units | 84.3 / 65.5 | -1.27 | -11.38 |
| 20 fF MIM on every latch tail, a unit | 87.1 / 65.3 | -1.86 | -15.04 |
| level shift 289 ohm (l = 1.3 um) | 77.7 / 62.0 | -0.62 | -10.05 |
| level shift 271 ohm (l = 1.15 um) | 73.2 / 60.5 | +0.30 | -7.05 |
| s0 four units, 289 ohm | 76.9 / 62.8 | -0.06 | -7.20 |
| s0 four units, 277 ohm (l = 1.2 um) | 73.9 / 61.7 | +0.59 | -5.45 |

The pad follows the difference between the mux output's two edges rather than its even/odd
mismatch. A tail capacitor does not help, so we take the dip to come from the hand-off between
the track and hold pairs rather than from a starved tail. The level shift lifts both clock crossings by
about 50 mV, and a0 then keeps 51 % of its swing and a1 63 %. The resistances lie on a straight line
through the kit model's 310 and 375 ohm at their lengths, heads included. A 250 ohm level shift
was tried once before and not kept because of the duty row at ff (see the note on the mux's output
edges), so we took the smaller step and added the s0 unit.

One attempt was recorded in the duty bench (`signoff sim signoff/lane.toml duty --corner ...
--samples 0`, schematic with estimated wire loads, nominal), with s0 at four units and the level
shift at 277 ohm. The first column is the same bench on 8fb705c.

| Figure | ss, before | ss | tt_025C_1v80 | ff_n40C_1v89 |
|---|---|---|---|---|
| delay loop, duty loop held code (bank 4) | 38 + 1/2, 26 + 1/2 | 38 + 1/2, 26 + 1/2 | 42 + 1/2, 25 + 1/2 | 41 + 1/2, 24 + 1/2 |
| ui_mismatch_ps | 14.29 | 5.09 | 5.64 | 3.31 |
| pulse_width_distortion_ps | -0.30 | -0.32 | +0.18 | +1.62 |
| ui_mismatch_raw_ps | 42.37 | 53.18 | 94.65 | 129.75 |
| ui_mismatch_p2_ps | 6.10 | 2.22 | 3.83 | 1.62 |
| ui_mismatch_55_ps | | | 2.84 (code 1 + 1/2, bank 7) | |
| dcc_step_max_ps, dcc_range_ps | 3.988, 120.44 | 3.988, 120.43 | 3.905, 116.65 | 3.381, 104.25 |
| polarity_errors, held_code_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| CPU of the bench (s) | 786 | 857 | 804 | 945 |

Before this change the same bench read 3.36 ps at tt and 6.07 ps at ff. At tt the row rose by
2.3 ps. The same scratch rerun at tt reads 3.47 ps with the old cells and 5.64 ps with the new ones,
and in both the clock's crossings carry most of it (5.3 and 5.7 ps of high minus low time), which
the sense does not see because it reads the clock's mean. At typical the old mux's slower a0 edge
happened to cancel part of that. The step and range rows keep their figures at every corner.

The rerun of the held pad run at ss with the new cells reads 0.73 ps at the mux output, -8.14 ps at
the main tap and -5.09 ps at the pad. The mux output edges are 73.2 and 61.4 ps, the clock crosses
at 0.992 and 0.941 V and the selector tail bottoms at 0.170 and 0.150 V.

## The mux's hand-off and edges

The mux changed, so the hand-off bench (`benches/blocks/cml_mux_handoff.py --corner ... --dll
... --dcc ... --dcc-half 1`, schematic with estimated wire loads, nominal) ran at the duty bench's
held codes. Its deck carries the lane's loads on the clock and the mux output. The edges are 10 to
90 % at the mux output after 12 ns, read with the edge reader of `cml_mux_eye.py`.

| Figure | tt_025C_1v80 | ss_100C_1v71 | ff_n40C_1v89 | ss, cells of 8fb705c |
|---|---|---|---|---|
| errors in 63 bits | 0 | 0 | 0 | 0 |
| setup / hold, worst lane (ps) | 478.4 / 478.2 | 606.7 / 355.3 | 376.6 / 575.3 | 606.2 / 355.8 |
| capture edge after the ck500 crossing (ps) | 700.2 | 886.1 | 555.5 | 885.5 |
| rise mean / worst (ps) | 74.0 / 75.9 | 109.5 / 117.5 | 53.0 / 53.5 | 132.3 / 147.1 |
| fall mean / worst (ps) | 72.2 / 76.5 | 98.8 / 116.7 | 52.8 / 53.4 | 114.4 / 145.5 |
| CPU (s) | 370 | 390 | 413 | 412 |

The last column is the same deck with the cells of 8fb705c. With the lane's clock wires and its
serializer the slowest edge at ss falls from 147 ps to 118 ps, still above the 100 ps that the mux
was designed for. The margins of the hand-off move by less than 1 ps.

The mux testbench `benches/blocks/cml_mux_tb.spice` had stopped at its operating point at every
corner since the corrector gained its bank pins, because one bank pin was tied to a net named
`vdd` that the testbench does not drive. It now sits on the corrector's own supply. The testbench
(70 words of PRBS7, code 15, delay line as load, plain ngspice on a copy with the corner's header,
schematic with estimated wire loads, nominal) then gave:

| Figure | tt_025C_1v80 | ss_100C_1v71 | ff_n40C_1v89 | ss, cells of 8fb705c |
|---|---|---|---|---|
| rise mean / worst (ps) | 62.7 / 66.1 | 81.6 / 95.8 | 47.2 / 48.0 | 87.3 / 111.5 |
| fall mean / worst (ps) | 63.9 / 66.2 | 87.3 / 95.6 | 47.4 / 48.4 | 96.9 / 111.2 |
| eye width (UI), height (mV) | 0.94, 389.6 | 0.94, 416.1 | 0.94, 334.7 | 0.94, 402.5 |
| errors in 117 bits | 0 | 0 | 0 | 0 |
| output swing (mVppd) | 826 | 886 | 716 | 850 |
| mux / clock buffer current (mA) | 4.78 / 1.78 | 4.32 / 1.68 | 4.95 / 1.81 | 3.90 / 1.66 |
| CPU (s) | 874 | 861 | 1042 | 1004 |

The slowest edge at ss is now 95.8 ps against the 100 ps that the mux must meet there, and the
mux and its clock buffer draw at most 6.76 mA (ff) of their 8 mA. The fourth unit of s0 adds 0.25 mA to the mux, 0.45 mW at tt, so the lane should draw about 126.4 mW against
the 125.9 mW of its last run. The lane and model benches were not run on this change.

## The model's clock deck after the change

CI of e7286ff (model bench, nominal, schematic) reads the even/odd mismatch at the mux output as
7.06, 9.51 and 1.24 ps at tt, ss and ff, where CI of 8a640ed read 6.14, 0.90 and 1.84 ps (twice the
printed DJ). The pad reads 5.64, 5.09 and 3.31 ps in the duty bench of the same run. The clock
deck extrapolates its last three cycles, which turns a small change in crossing times into
picoseconds, so its figure at ss does not follow the pad's. It sets only the model's DJ
(4.755 ps at ss), which is a stretch row, and the model's eye error at ss stays at 1.141 %.
