# dewtap

dewtap is a 2 Gb/s NRZ current-mode transmitter lane for SKY130 at 1.8 V. It takes 16-bit words at
125 MHz from a line-card ASIC, serializes them at half rate, and drives a 100 ohm copper backplane
pair through a three-tap FFE. The taps are spaced by tunable first-order all-pass stages rather
than flip-flops, and a 16 mA segmented CML driver with 50 ohm loads sums them at the pad. The lane
trains itself: the logic trims the comparator, locks two replica stages in quadrature at 500 MHz
through a Gilbert multiplier, and calibrates the duty cycle of the half-rate mux clock, each loop
with one search and one tracker per chop phase. The duty corrector's fine range is centred by an
offset bank that cold training steps whenever a duty search ends within three codes of a rail. A
Python model gives the statistical eye.

```
 ser_data[7:0] @250M      clk250        clk500         clk1g -> [dcc] -> [clk_cml]
 (kit dfxtp, logic)         |             |                                  |
        |              [ckbuf]        [ckbuf]                                |
        +--8--> [mux8to4] --4--> [mux4to2] --2 x 1 Gb/s--> [cml_mux2] -- 2 Gb/s
                                                                |
              [delay_core: F - ap - F - ap - F - ap - F - ap - dummy]  <- vtune <- [tune_dac]
                  |t0                  |t2                  |t4
              [predrv]             [predrv]             [predrv]
                  |  pre (-)           |  main (+)          |  post (-)
              [driver: 0.5 mA units, 32 in every preset, 50 ohm res_high_po loads]
                                   |
                         txp/txn [pad_esd] -> channel (14 dB at 1 GHz) -> 200 fF pads -> 100 ohm
```

## Results

The figures below come from the CI rehearsal of ec47bf7 (`.ci/run` on a clean clone with an empty
HOME, its `signoff run signoff/lane.toml`), at the three corners of the specification:
tt_025C_1v80, ss_100C_1v71 (1.71 V, 100 C, resistors and capacitors high) and ff_n40C_1v89 (1.89
V, -40 C, low). Its lane configuration ended SIGNOFF PASS with 36 of 36 rows passed and its three
faults caught, in 2783 s. The delay core (the line and its replica) is
the drawn block with four varactor fingers a side, simulated from its Magic extraction (capacitance only, parallel
transistor fingers merged). Every other block is a schematic with estimated wire loads, and the
lane's wire loads between the blocks stay. Loop rows are measured at the codes that the RTL held
after training in Icarus on plants that each bench characterised on transistors at its corner,
and each bench runs every deck that its figures rest on. The lane bench sends 197 bits of the
RTL's PRBS7 through the whole transistor lane (loop blocks included), the channel and the far-end
pads in ngspice from a 45 % bench clock, and compares 127 of them with its own PRBS7, so it proves
no low error rate. ngspice's devices are noiseless in transient, so the lane's eye is the
noiseless eye of that pattern. The model's eye is an estimate at a BER of 1e-12 with the RJ
(integrated from 1.2 MHz to 30 GHz) and DJ it states as a dual-Dirac pair and no voltage noise.

| Row | Limit | tt_025C_1v80 | ss_100C_1v71 | ff_n40C_1v89 | Status | Bench |
|---|---|---|---|---|---|---|
| bit_errors (of bits_counted) | 0 | 0 | 0 | 0 | met | lane |
| bits_counted | at least 127 | 127 | 127 | 127 | met | lane |
| eye_height (mV) | at least 60 at ss | 148.2 | 167.2 | 132.1 | met at ss, extracted line | lane |
| eye_width (UI) | at least 0.55 at ss (stretch 0.62) | 0.8594 | 0.8125 | 0.875 | met at ss, extracted line | lane |
| power (mW) | at most 200 at tt | 125.6 | 116.8 | 132.3 | met | lane |
| model_eye_error (%), height | at most 20 | 2.454 | 2.039 | 4.376 | met | lane |
| model_eye_width_error (%) | printed | 1.818 | 1.923 | 1.786 | printed | lane |
| near-end even/odd (ps), lane / model, P2 | printed | 2.439 / 2.751 | -13.43 / -1.109 | -0.043 / -1.039 | printed | lane |
| near-end pulse-width distortion (ps), lane / model | printed | -10.27 / 1.889 | -2.201 / 3.653 | -20.67 / 1.783 | printed | lane |
| delay_two_stage, nominal (ps) | 470 to 530 | 497.88 | 498.47 | 501.89 | met | line |
| delay_two_stage, 3 mismatch samples (ps) | 470 to 530 | 515.44, 484.71, 515.50 | 498.36, 492.20, 511.30 | 518.77, 493.98, 513.94 | met | line |
| replica_line_mismatch (ps), nominal; 3 samples | printed (15 ps at 3 sigma budgeted) | 5.34; -2.37, 3.79, 10.29 | 6.83; 3.24, 8.00, 10.34 | 4.14; -4.96, 1.05, 9.46 | printed | line |
| pulse_peak_spacing (ps) | printed (stretch) | 673.54 | 342.57 | 648.94 | printed | line |
| gain_flatness (dB), extracted | at most 1.5 | 0.613 | 0.975 | 0.398 | met | line |
| delay_loop_polarity (decisions) | 0 | 0 | 0 | 0 | met | line |
| delay_held_code (phases), nominal | 0 | 0 | 0 | 0 | met | line |
| held delay code; 3 samples | | 33.5; 37, 33.5, 34 | 28.5; 27, 29, 29.5 | 30; 33.5, 31.5, 29.5 | | line |
| ui_mismatch (ps), P0, read on two bits either side of one phase swap of the duty bench's pad deck, not a steady-state figure | at most 12 | 0.98 | 4.25 | 2.57 | met | duty |
| ui_mismatch_p2 (ps), P2, read as ui_mismatch | printed | 0.42 | 2.59 | 0.98 | printed | duty |
| pulse_width_distortion (ps), P0, read as ui_mismatch | printed | -0.55 | -0.72 | -0.03 | printed | duty |
| ui_mismatch_with_mismatch (ps), read on two bits either side of one phase swap of the duty bench's pad deck, not a steady-state figure | at most 12, 3 samples at tt | 3.93, 11.54, 5.46 (codes 23.5, 19.5 and 21.5 at bank 4, each ready) | | | met | duty |
| ui_mismatch_55 (ps), 55 % clock, read as ui_mismatch | at most 12 at tt | 9.49 (code 8 + 1/2, bank 6, ready) | | | met | duty |
| ui_mismatch_uncorrected (ps), at code 15 + 1/2 and the trained bank (3 at tt and ss, 4 at ff), read as ui_mismatch | printed (stretch) | 50.66 | 37.90 | 106.57 | printed | duty |
| dcc_step (ps) | at most 4 (stretch) | 3.561 | 3.604 | 3.203 | met | duty |
| dcc_range (ps) | at least 120 (stretch) | 106.87 | 103.70 | 96.65 | missed | duty |
| duty_loop_polarity, duty_held_code | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met | duty |
| held duty code, bank, bank step (fine steps, least to most), reach either side (fine steps) | printed | 23.5, 3, 5.80 to 6.92, 24.3 / 26.1 | 24.5, 3, 5.39 to 6.24, 23.2 / 23.0 | 27.5, 4, 5.99 to 7.52, 24.6 / 27.8 | printed | duty |
| fine range centre, span (ps) | printed | 0.40, 106.87 | 5.65, 103.70 | 7.05, 96.65 | printed | duty |
| cold_training (us) | at most 20 (stretch 8) | 14.4 | 14.56 | 13.4 | met (stretch missed) | lane, model part |
| wake (us), supply good to ready | at most 25 | 14.5 | 14.66 | 13.51 | met | lane, model part |
| idle_return (us) | printed (stretch) | 9.356 | 9.356 | 9.356 | printed | lane, model part |
| model_eye_height (mV), estimate at BER 1e-12 | printed (stretch) | 128 | 138.9 | 111.5 | printed | lane, model part |
| model_rj (ps rms), model_dj (ps pp) | printed (stretch) | 1.968, 1.073 | 2.169, 1.509 | 1.803, 1.275 | printed | lane, model part |
| plant_delay_balance (codes), on the held-code points | at most 1 | 0.193 | 0.434 | 0.395 | met | line |
| plant_duty_balance, plant_duty_bench_balance (codes), on the held-code points | at most 1, 1 | 0.283, 0.298 | 0.448, 0.268 | 0.413, 0.395 | met | duty |
| deemphasis_max (dB), deemphasis_off (dB) | at least 8, at most 0.1 | 8.490, -0.004 | 8.598, 0.008 | 8.463, 0.012 | met | driver |
| pad_capacitance (fF) | at least 200 | 251.5 | 290.2 | 213.6 | met | driver |
| channel_loss (dB) | 14 to 14.5 | 14.20 |  |  | met | channel |
| channel_pulse_fit (%), over 524 ns | at most 5 | 0.0276 |  |  | met | channel |

The logic bench read 0 failures in 33 cases with no unknowns after reset, and the
flow bench 0 routing and 0 antenna violations after one detailed route, 0.197 ns of setup slack
(slow corner) and 0.118 ns of hold slack (fast corner) at a 5 % derate; the stock two-corner session is not judged (note on the flow's
corner sessions). In the line bench's mismatch samples the unjudged `polarity_errors` read 2 at
tt sample 1, 2 at ss sample 1 and 1 at ss sample 3; the row judges the nominal runs, which read 0.

The delay core's own configuration, `signoff run signoff/delay_core.toml` in the rehearsal of
ec47bf7 (SIGNOFF OPEN, the two licon.16 tool rows), holds the extracted block alone:

| Row or check | Limit | tt_025C_1v80 | ss_100C_1v71 | ff_n40C_1v89 | Status |
|---|---|---|---|---|---|
| flatness_extracted (dB), at the replica's quadrature | at most 1.5 | 0.727 | 1.120 | 0.370 | met |
| rail_drop_difference (mV), twin line and replica stages | at most 1 (project) | 0.353 | 0.355 | 0.342 | met |
| drain_cap_margin (fF), drawn stage | at least 0 | 61.43 | 69.11 | 73.24 | met |
| drain_conductance (uS), drawn stage | at least 0 | 713.8 | 569.2 | 926.8 | met |
| drain_wiring (fF a drain, shunt), drawn stage | at most 15 (project, stretch) | 21.11 | 21.11 | 21.11 | missed |
| LVS, both cells |  | match |  |  | met |
| DRC, KLayout deck |  | 0 errors |  |  | met |
| DRC, Magic full rules |  | licon.16 on every varactor finger only (8 in the stage, 48 in the block) |  |  | open, tool |
| layout fault (replica without its dummy stage) | caught by LVS | caught |  |  | met |

Drawn against schematic, for the delay core. The schematic column is the CI run of e7286ff (the
first schematics, with estimated wire loads), the first drawing's column the CI rehearsal of
492e44b, the redrawn column the CI rehearsal of a5acb74 (eight varactor fingers a side) and the
last column the CI rehearsal of 7754c37 (four fingers a side), all on the line bench at the RTL's
held code except the eye (lane bench).

| Figure | Schematic, tt / ss / ff | First drawing, tt / ss / ff | Redrawn, tt / ss / ff | Four fingers, tt / ss / ff |
|---|---|---|---|---|
| two-stage delay at the locked code (ps) | 495.16 / 496.40 / 498.64 | 496.80 / 499.81 / 498.16 | 495.82 / 499.10 / 500.52 | 497.88 / 498.47 / 501.89 |
| held delay code | 42.5 / 38.5 / 41.5 | 33.5 / 20.0 / 29.5 | 30 / 21.5 / 26.5 | 33.5 / 28.5 / 30 |
| replica-to-line difference in three samples, worst (ps) | not comparable | 46.50 / 19.59 / 54.00 | 9.81 / 15.67 / 9.72 | 10.29 / 10.34 / 9.46 |
| pulse-peak spacing (ps) | 374.3 / 342.31 / 411.86 | 389.62 / 352.03 / 643.10 | 677.55 / 344.88 / 652.01 | 673.54 / 342.57 / 648.94 |
| four-stage flatness (dB) | 0.529 / 0.657 / 1.034 | 1.490 / 1.489 / 1.258 | 0.875 / 1.128 / 0.643 | 0.613 / 0.975 / 0.398 |
| far-end eye at ss (mV, UI) | 159.2, 0.8906 | 158.8, 0.8438 | 167.3, 0.8125 | 167.2, 0.8125 |
| wiring capacitance of the block (fF) | 520, estimated | 3110.1 | 5299.6, of which 44.6 fF a drain between the drain MIM's own plates | 5298.8 |
| area (um2) | not drawn | 46,662 | 55,207 (434.2 x 126.8 um) | 55,207 |

Both loops are trained on plants built from their equations with short runs. The delay loop's
plant takes the replica's phase against code from AC runs of the loop deck at eight codes and pins
its zero and scale with two short transients of the whole loop, both chop phases each, in one
ngspice process. The duty loop's plant takes the corrected clock from the corrector's sweep and
carries it through the sense and select maps of a static deck. After training, the line and duty
benches take the comparator's decision on transistors one code either side of each chop phase's
held average, with the comparator trimmed first inside the same ngspice process by the logic's own
search, so that the points see their own comparator's offset. The two decisions must differ
(`held_code_errors`), and the balance drawn on the chord between the two points' inputs must lie
within a code of the plant's (`plant_*` rows). The duty bench also builds the model's own
short-sweep duty plant, which sets the duty code that the transistor lane runs at, trains the RTL
on it and checks it the same way (`model_held_code_errors`, `plant_duty_balance`).

The flow bench times each of the stock flow's slow and fast corners in a session of its own on
the routed, extracted logic (2402 cells on a 248.5 um square die). The flow's own report, which
loads both corners in one session, reads -0.069 ns of setup and -0.154 ns of hold slack, because
that session takes the divided word clock's latency from the slow corner at the fast one too
(note on the flow's corner sessions, and `doc/control.rst` for the constraints).

The logic bench runs the RTL in Icarus on synthetic plants, so no corner applies to it. The duty
bench reads the pad at the flat preset P0 on 1010, one repeated bit and 0101 in one transient. Its
pad deck runs the corrected clock through the CML mux, whose two lanes come from static sources and
swap once between two captures, into the delay line with its replica idle, the pre-drivers, the
driver and the pads, with 100 ohm in place of the channel. Each of the two readings takes the two
bits on its side of the repeated bit, leaving out the two bits next to it, so the duty bench's pad
figures are not the lane's steady-state even/odd mismatch. The lane bench's near-end row is a fit
over the crossings of its 127 counted PRBS7 bits, at P2, where the pre and post taps scale the mux's
even/odd error by about 0.31 (design review, T1). Half the sum of the two signed readings is the
even/odd mismatch and half their difference the pulse-width distortion (a one-bit's length minus a
zero-bit's). A sample whose training ends without ready prints no trained mismatch. The model's RJ
is each clock-path stage's own noise at its own transition over its own slope, summed in quadrature,
and the duty corrector's slow ramp gives nearly all of it. The lane bench runs the model part once a
corner and prints its rows with a `model_` prefix before the transient. The line bench's held-code
check, and the duty bench's held-code check with its mid-code and P2 pad runs, run at the nominal
corners, where their rows judge them, and `make held-samples` runs them in the mismatch samples.
With the comparator trimmed inside each loop deck, the working tree of 9e353e3 read the line's check
0 in every sample at tt and ff and 1, 0 and 0 at ss (pending row `delay_held_code_samples`, where ss
sample 1's chop phases sit 31 codes apart), and the duty's 0, 0 and 0 at tt. With the trim taken
from the comparator bench's own draw, the tree of d7ef001 had read the line's 1, 0 and 2 at ss and
the duty's 1, 0 and 0.

One bias chain feeds all six stages, and each varactor's gate is biased from one reference that
the block makes for all of them, so the replica-to-line difference in the samples stays within
10.34 ps and every sample holds `delay_two_stage`. The varactor's own capacitance mismatch is what
is left (about 8 ps rms over the four stages compared on the eight-finger block, delay core
matching note). The varactor keeps its area as four 10 um fingers a side instead of eight of 5 um,
which halves the kit model's elements that every transient of the block evaluates (note on the
varactor fingers). The tuning range does not yet hold a lock at every point of the
specification's PVT range: one nominal line-bench run at each of the twenty MOS corners at the
supply and temperature ends (extraction of d7ef001, scratch configuration) found no balance inside
the DAC at three fs corners and held a code outside 12 to 52 at six more, and read the flatness
above 1.5 dB at nine of the seventeen that locked (tuning range note and pending row
`tuning_range`). The four-bit offset bank trains the 55 % clock and the duty samples to ready.
The 55 % clock's sweep and pad runs now start the corrector's unit wells from well runs of their
own at that clock, which took its residual at the pad from 14.19 to 9.49 ps (note on the 55 %
clock on the extracted line).

CPU, in CPU seconds a run in the CI rehearsal of ec47bf7 (clean clone, empty HOME, 8 cores, the
benches side by side): the lane 1225 to 1566 (its model part 474 to 518, of which the delay-loop
plant 189 to 225, and its transient 748 to 1083), the line 773 to 862 nominal and 237 to 268 in
the samples, the duty bench 1313 to 1445 nominal and 593 to 676 in the samples, the flow 912, the
logic bench 75 and the channel 8. The lane configuration took 16967 CPU s and 2783 s of wall time,
its faults 394 s (the multiplier's chop fault stops each lane run after 178 to 220 CPU s of model
part), the delay core configuration 129 CPU s, the build and tests 136, and `.ci/run` as a whole
17232 CPU s (287 CPU minutes) in 2943 s, which `.ci/run` now prints. The last clean-clone CI of
9e353e3, on another machine of this kind, had read 557 CPU minutes and 99.5 minutes of wall time.
The model bench and the plant bench are gone (the lane bench prints the model's rows, and the loop
benches' held-code points give the plants' rows), the held points hold for their own settling,
every deck starts on the attempt that works, the lane transient takes a 10 ps step, and the flow
repairs its antennas on the global route, so detailed routing runs once. The targets (240 CPU
minutes for the whole of CI, no bench run over 1500 CPU s, the model part within 240 CPU s a
corner) are not all met: the pending row `ci_cpu_budget` holds the figures.

The far-end eye at tt_025C_1v80 and the training trace from the lane bench's model part at
tt_025C_1v80, both from the CI run of e7286ff (schematic line; the RTL in Icarus on the loop curves
measured on transistors at that corner), the channel's insertion loss from the channel model, the
drawn delay core (`make layout-png` writes the picture with `tools/layout_png.py` from the block's
GDS, here of fb4e377), and the routed logic (`make flow-png`, from the flow's GDS):

![far-end eye at typical](doc/plots/lane_eye_tt_025C_1v80.png)
![training trace at typical](doc/plots/training_tt_025C_1v80.png)
![channel insertion loss](doc/plots/channel_loss.png)
![drawn delay core](doc/plots/delay_core_layout.png)
![routed logic](doc/plots/logic_routed.png)

Supply current at typical by block, from `tools/power_by_block.py` on the lane bench's run folder
of the CI run of f0e552e (not rerun since) at its held codes (dll 42.5, dcc 27.5): the whole lane deck with each block on its
own 0 V sense source, averaged from 8 to 12 ns after the operating point (schematic, one word-clock
period of the RTL's PRBS7), against the budget of the architecture:

| Block | mA | Budget (mA) |
|---|---|---|
| driver, preset P2 | 15.88 | 16 |
| pre-drivers: pre 2.02, main 5.52, post 3.18 | 10.73 | 12 |
| delay line, four stages, tap followers and dummies | 17.01 | 20 |
| replica 9.88 and reference buffer 1.15 | 11.03 | 14 |
| CML mux 4.46 and CML clock buffer 1.77 | 6.23 | 8 |
| duty corrector 3.61, CMOS clock buffers 0.21, CMOS muxes 0.05 | 3.86 | 5 |
| multiplier 2.83, bias 2.09, tuning DAC 0.09, comparator 0.03, sense and input mux below 0.01 | 5.04 | 3 |
| the bench's 100 uA reference input | 0.10 | |
| whole lane | 69.87 (125.8 mW) | 78 (140 mW) |

The multiplier's two port gain stages and the cascoded bias put the last group 2 mA over its
budget, and the lane as a whole stays 8 mA under its own.

The lane bench's power figure is the whole lane at typical from its 1.8 V supply, without the
logic and the bench receiver.

## Set-up and use

These two commands do all the set-up on a fresh machine of this project's kind, from the
repository's root:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, builds the channel netlist and the logic, draws and extracts the delay core in Magic, characterises the loops, trains the RTL on the model, runs the whole transistor lane at tt_025C_1v80 at the held codes, prints its figures and writes `doc/plots/lane_eye_tt_025C_1v80.png` |
| `make test` | installs the Python packages, builds the channel netlist, the logic and the delay core's layout, and runs the tests (`pytest`) |

The lane takes three clocks, clk250 for the 8:4 mux and the logic, clk500 for the 4:2 mux and the
delay loop's reference, and clk1g for the duty corrector and the CML mux, and has no divider or
aligner between them. Their rising edges must reach the lane's pins together, as the lane bench
drives them (each behind 50 ohm with 50 ps edges, all three starting their rise at the same
instant). No run with skew between them has been made. The margin of the CML mux's capture with the
clocks aligned is given in Control logic and loop interface, under Clocks and reset.

`make signoff` runs `signoff run` on every configuration in `signoff/`, and `CORNER=ss_100C_1v71
make lane` runs the lane at another corner. The project needs these tools on the PATH: `signoff`
(the project's sign-off command), ngspice 45, Icarus Verilog, Yosys with `read_slang`, Magic, OpenROAD
with the stock flow (ORFS) at `$FLOW_HOME`, python3 with pip (cocotb comes from `requirements.txt`), and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.

## Python API

`dewtap.api` gives the model to a script or a notebook without signoff. A lane is read from the
parameter file of one run of the lane bench's model part at its corner, which `make params
CORNER=tt_025C_1v80` writes to `build/params/tt_025C_1v80.npz` (the lane bench with
`DEWTAP_MODEL_ONLY=1`, which stops it before its transient).
The file holds the tap step responses, the source and far-pad impedances, the clock's RJ and duty
residual, the loop curves and the comparator, and the held codes. It is stamped with the commit,
whether the tree was dirty, the configuration and whether the delay core was the schematic or the
extraction. It holds waveforms, so it is never committed and no bench reads it.

| Call | Gives |
|---|---|
| `Lane(corner, params=None)` | the lane at a corner, from `build/params/CORNER.npz` unless another file is given |
| `lane.eye(preset, channel)` | height, width, best phase, BER, the RJ and DJ assumed and the RJ's integration band |
| `lane.bathtub(preset, channel)` | the error rate against sampling phase |
| `lane.train()` | the codes that the RTL holds after training in Icarus on the stored loop curves, and its trace |
| `lane.sweep(lengths, skin_share)` | the eye at every preset for each length and skin share, and the best preset |
| `Channel(length, skin_share)` | the backplane pair at another length (m), with its 1 GHz loss split between skin and dielectric as given; `Channel()` is the benches' own |

A preset is a name (P0 to P3) or (pre, main, post) units summing to 32. The skin share is the skin
term's part of the 1 GHz loss that the skin and dielectric terms make, and the attenuation per
metre at 1 GHz stays the benches' for any share. An unknown corner or preset, a negative length, a
skin share outside 0 to 1, and a parameter file that is missing, unstamped, garbled or from another
corner each raise an error that says which.

This example, from the repository's root, read the file that the lane bench's model part wrote at
9dfb6ca (tt_025C_1v80, extracted delay core, 377 CPU s on an otherwise idle machine). The example
itself took 108 CPU s, most of it in the 24 eyes of the sweep:

```python
from dewtap import Lane

lane = Lane("tt_025C_1v80")
print(lane)
print(lane.eye("P2").summary())
for point in lane.sweep([1.0, 1.38, 1.75], skin_share=[None, 0.3]):
    heights = ", ".join(f"{name} {eye.height * 1e3:.1f}" for name, eye in point.eyes.items())
    print(f"{point.channel.describe()}: {heights} mV, best {point.best}")
training = lane.train()
print(training.held, training.units, f"{training.training_us:.2f} us", training.matches_stored)
```

```
Lane('tt_025C_1v80', lane bench model part at 9dfb6ca, extracted delay core)
P2: 128.0 mV, 0.716 UI, phase +31.3 ps, BER 1e-12, RJ 1.97 ps rms (1.2 MHz to 30 GHz), DJ 1.07 ps pp
1 m, 10.29 dB at 1 GHz, skin share 0.515: P0 120.4, P1 214.5, P2 162.6, P3 197.6 mV, best P1
1 m, 10.29 dB at 1 GHz, skin share 0.3: P0 137.6, P1 229.1, P2 176.0, P3 212.6 mV, best P1
1.38 m, 14.20 dB at 1 GHz, skin share 0.515: P0 -40.3, P1 76.5, P2 128.0, P3 148.2 mV, best P3
1.38 m, 14.20 dB at 1 GHz, skin share 0.3: P0 -22.7, P1 91.0, P2 145.8, P3 156.0 mV, best P3
1.75 m, 18.00 dB at 1 GHz, skin share 0.515: P0 -150.9, P1 -20.5, P2 60.2, P3 67.3 mV, best P3
1.75 m, 18.00 dB at 1 GHz, skin share 0.3: P0 -131.7, P1 -5.3, P2 73.5, P3 80.4 mV, best P3
{'dll_code': 33, 'dll_half': 1, 'dcc_code': 22, 'dcc_half': 1, 'trim': 0, 'trim_half': 0, 'dcc_bank': 3} (3, 21, 8) 14.40 us True
```

Every eye is a model estimate at a BER of 1e-12 under the RJ and DJ it states, as a dual-Dirac
pair and with no voltage noise. The RJ is the clock bench's noise integrated over the band of its
noise runs, which the file keeps. At 1.38 m with the benches' split the P2 eye is the lane bench's
own `model_eye_height_mv` of 128 mV, and training on the stored curves holds the bench's codes (the
last `True`). In this model P3 opens more than the channel preset P2 at the benches' channel (148.2
against 128.0 mV).

`make bathtub` generates the bathtub below from the same file. It is the model's estimate at P2
through the benches' channel, with its RJ and DJ in the title.

![bathtub at P2, model estimate](doc/plots/bathtub_P2.png)

## Layout

| Path | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block on the SKY130 kit; `dewtap_loops.spice` and `dewtap_tx.spice` are the levels above the leaves, and `delay_core.spice` holds the line and its replica as one leaf that is drawn whole |
| `layout/` | the Magic script of the drawn block `delay_core` and its stage cell `ap_stage` (`delay_core.tcl`); `make layout` writes their .mag files and one GDS under `build/layout/` |
| `rtl/` | `dewtap_ctrl` in SystemVerilog: sequencer, loop engine, trim, PRBS, 16:8 stage, registers; `make rtl` synthesises it for sky130hd |
| `flow/` | the stock OpenROAD flow's configuration, constraints and hooks for `dewtap_ctrl` on sky130hd; `make flow` runs it into `build/flow/` |
| `benches/` | sign-off benches (`lane.py` for the lane bench and its model part, `line.py`, `duty.py`, `driver.spice`, `channel.py`, `logic/`, `flow.py`), the loop plants and their transistor decks (`dll_loop.py`, `duty_loop.py`, `comparator.py`), the block decks of the model (`pulses.py`) and the wake deck (`wake.py`), design benches in `blocks/`, and a behavioural stand-in in `behavioural/` that is never signed off |
| `dewtap/` | Python: the channel, the statistical model, the loop plant, the training harness that runs the RTL in Icarus, the held-code points, PRBS generators, the lane's measurements and the Python API (`api.py`) |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `tools/` | `corner_header.py`, which writes the plain-ngspice corner headers that the design benches include (`make corners`), and `power_by_block.py`, which splits the lane's supply current by block from a lane run folder |
| `tests/` | pytest tests of the measurements, the model, the plant and harness, the loop characterisations, the API on synthetic parameter sets that `cases/api/synthetic.py` writes, and the fault patches in `faults/` |
| `doc/` | control logic and registers, design review, design notes, plots |
