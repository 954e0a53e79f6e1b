# dewtap

dewtap is a 2 Gb/s NRZ current-mode transmitter lane for SKY130 at 1.8 V. It takes 16-bit words at
125 MHz from a line-card ASIC, serializes them at half rate, and drives a 100 ohm copper backplane
pair through a three-tap FFE. The taps are spaced by tunable first-order all-pass stages rather
than flip-flops, and a 16 mA segmented CML driver with 50 ohm loads sums them at the pad. The lane
trains itself: the logic trims the comparator, locks two replica stages in quadrature at 500 MHz
through a Gilbert multiplier, and calibrates the duty cycle of the half-rate mux clock, each loop
with one search and one tracker per chop phase. A Python model gives the statistical eye.

```
 ser_data[7:0] @250M      clk250        clk500         clk1g -> [dcc] -> [clk_cml]
 (kit dfxtp, logic)         |             |                                  |
        |              [ckbuf]        [ckbuf]                                |
        +--8--> [mux8to4] --4--> [mux4to2] --2 x 1 Gb/s--> [cml_mux2] -- 2 Gb/s
                                                                |
              [delay_line: F - ap - F - ap - F - ap - F - ap - dummy]  <- vtune <- [tune_dac]
                  |t0                  |t2                  |t4
              [predrv]             [predrv]             [predrv]
                  |  pre (-)           |  main (+)          |  post (-)
              [driver: 0.5 mA units, 32 in every preset, 50 ohm res_high_po loads]
                                   |
                         txp/txn [pad_esd] -> channel (14 dB at 1 GHz) -> 200 fF pads -> 100 ohm
```

## Results

Every figure below comes from one `.ci/run` on a clean clone of revision ebb973f (its `signoff
run signoff/lane.toml`), on the schematics with estimated wire loads (nothing is drawn yet), at the
three corners of the specification: tt_025C_1v80, ss_100C_1v71 (1.71 V, 100 C, resistors and
capacitors high) and ff_n40C_1v89 (1.89 V, -40 C, low). Loop rows are measured at the codes that
the RTL held after training in Icarus on curves that each bench measured on transistors at its
corner. The lane bench sends 203 bits of the RTL's PRBS7 through the whole transistor lane (loop
blocks included), the channel and the far-end pads in ngspice from a 45 % bench clock, and compares
127 of them with its own PRBS7, so it proves no low error rate. ngspice's devices are noiseless in
transient, so the lane's eye is the noiseless eye of that pattern. The model's eye is an estimate
at a BER of 1e-12 with the RJ and DJ it states as a dual-Dirac pair and no voltage noise.

After that run the duty bench was changed twice (each code held 8 ns instead of 6 at the pad, and
gmin stepping where source stepping finds no operating point), because it had stopped at ss, at ff
and in the first mismatch sample. Its figures at those points are not measured yet.

| Row | Limit | tt_025C_1v80 | ss_100C_1v71 | ff_n40C_1v89 | Status | Bench |
|---|---|---|---|---|---|---|
| bit_errors (of bits_counted) | 0 | 0 | 0 | 0 | met | lane |
| bits_counted | at least 127 | 127 | 127 | 127 | met | lane |
| eye_height (mV) | at least 60 at ss | 144.0 | 157.9 | 131.3 | met at ss on the schematic, extracted line not drawn | lane |
| eye_width (UI) | at least 0.55 at ss (stretch 0.62) | 0.906 | 0.875 | 0.875 | met at ss on the schematic | lane |
| power (mW) | at most 200 at tt | 123.0 | 114.2 | 129.6 | met | lane |
| model_eye_error (%) | at most 20 | 2.15 | 0.41 | 3.23 | met | lane |
| lane CPU (s), model part included |  | 3929 | 3662 | 3963 |  | lane |
| delay_two_stage, nominal (ps) | 470 to 530 | 497.6 | 493.0 | 503.4 | met at nominal | line |
| delay_two_stage, 3 mismatch samples (ps) | 470 to 530 | 446.9, 440.2, 426.6 | 470.9, 468.4, 465.1 | 489.2, 485.3, 441.3 | missed, pending | line |
| pulse_peak_spacing (ps) | printed (stretch) | 374.8 | 341.7 | 412.6 | printed | line |
| gain_flatness (dB) | at most 1.5 | 0.497 | 0.710 | 0.990 | met | line |
| delay_loop_polarity (decisions) | 0 | 0 | 0 | 0 | met | line |
| ui_mismatch (ps) | at most 12 | 21.40 | bench stopped (pad window) | bench stopped (operating point) | missed, pending | duty |
| ui_mismatch_with_mismatch (ps) | at most 12, 3 samples at tt | sample 1 stopped (pad window) | | | missed, pending | duty |
| ui_mismatch_uncorrected (ps) | printed (stretch) | 73.76 | | | printed | duty |
| dcc_step (ps) | at most 4 (stretch) | 3.866 | | | met at tt | duty |
| dcc_range (ps) | at least 120 (stretch) | 114.9 | | | missed at tt | duty |
| duty_loop_polarity (decisions) | 0 | 1 | | | missed, pending | duty |
| deemphasis_max (dB) | at least 8 | 8.49 | 8.60 | 8.46 | met | driver |
| deemphasis_off (dB) | at most 0.1 | -0.004 | 0.008 | 0.012 | met | driver |
| pad_capacitance (fF) | at least 200 | 251.5 | 290.2 | 213.6 | met | driver |
| launch amplitude, P0 (mVppd) | printed | 788 | 842 | 735 | printed | driver |
| cold_training (us) | at most 20 | 13.11 | 13.11 | 13.11 | met | model |
| cold_training_stretch (us) | at most 8 (stretch) | 13.11 | 13.11 | 13.11 | missed | model |
| idle_return (us) | printed (stretch) | 9.69 | 9.74 | 9.58 | printed | model |
| model_eye_height (mV), BER 1e-12 | printed (stretch) | 124.4 | 138.5 | 111.7 | printed | model |
| model_rj (ps rms) | printed (stretch) | 1.24 | 0.50 | 1.29 | printed | model |
| model_dj (ps pp) | printed (stretch) | 1.12 | 5.36 | 17.57 | printed | model |
| held delay and duty codes | | 43.0, 25.0 | 37.5, 27.0 | 43.0, 18.0 | | model |
| channel_loss (dB) | 14 to 14.5 | 14.20 | | | met | channel |
| channel_pulse_fit (%) | at most 5 | 0.035 | | | met | channel |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 6 cases, 0 unknowns | 1 failure of 21 cases, 0 unknowns | | | one case missed, pending | logic |
| flow rows | as locked | | | | not built, pending | |

The logic bench runs the RTL in Icarus on synthetic plants, so no corner applies to it. Its one
miss is a case beyond the specification's list: a 45 % clock at the fast corner's 3.62 ps step,
4.5 mV of comparator offset and the mid code 2 ps high, where a 0.5 mV trim step leaves +0.50 mV
and the high chop phase reaches code 31. The designed comparator's trim step is 0.21 mV.

The far-end eye at tt_025C_1v80 from the lane bench of that run, the training trace from the model
bench at tt_025C_1v80 (the RTL in Icarus on the loop curves measured on transistors at that corner),
and the channel's insertion loss from the channel model:

![far-end eye at typical](doc/plots/lane_eye_tt_025C_1v80.png)
![training trace at typical](doc/plots/training_tt_025C_1v80.png)
![channel insertion loss](doc/plots/channel_loss.png)

Supply current at typical by block, from each block's own design bench with 100 uA bias inputs
(schematic), against the budget of the architecture:

| Block | mA | Budget (mA) |
|---|---|---|
| driver, preset P0 | 15.5 | 16 |
| pre-drivers, pre, main and post | 10.4 (first lane's figure, not rerun) | 12 |
| delay line, four stages, tap followers and dummies | 17.1 | 20 |
| replica | 9.9 | 14 with the reference buffer |
| reference buffer | 1.15 | |
| CML mux and CML clock buffer | 6.4 | 8 |
| duty corrector | 3.6 | 5 with the CMOS muxes and clock buffers |
| comparator and its input mux | 0.03 | 3 with the multiplier, DACs, sense and bias |

The lane bench's power figure is the whole lane at typical from its 1.8 V supply, without the
logic and the bench receiver.

## Set-up and use

These two commands do all the set-up on a fresh machine of this project's kind, from the
repository's root:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, builds the channel netlist and the logic, characterises the loops, trains the RTL on the model, runs the whole transistor lane at tt_025C_1v80 at the held codes, prints its figures and writes `doc/plots/lane_eye_tt_025C_1v80.png` |
| `make test` | installs the Python packages, builds the channel netlist and the logic, and runs the tests (`pytest`) |

`make signoff` runs `signoff run` on every configuration in `signoff/`, and `CORNER=ss_100C_1v71
make lane` runs the lane at another corner. The project needs these tools on the PATH: `signoff`
(the project's sign-off command), ngspice 45, Icarus Verilog, Yosys with `read_slang`, python3
with pip (cocotb comes from `requirements.txt`), and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.

## Layout

| Path | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block on the SKY130 kit; `delay_line.spice`, `replica.spice`, `dewtap_loops.spice` and `dewtap_tx.spice` are the levels above the leaves |
| `rtl/` | `dewtap_ctrl` in SystemVerilog: sequencer, loop engine, trim, PRBS, 16:8 stage, registers; `make rtl` synthesises it for sky130hd |
| `benches/` | sign-off benches (`lane.py` for the model and lane benches, `line.py`, `duty.py`, `driver.spice`, `channel.py`, `logic/`), loop characterisations (`dll_loop.py`, `duty_loop.py`, `comparator.py`, `pulses.py`), design benches in `blocks/`, and a behavioural stand-in in `behavioural/` that is never signed off |
| `dewtap/` | Python: the channel, the statistical model, the loop plant, the training harness that runs the RTL in Icarus, PRBS generators and the lane's measurements |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `tools/` | `corner_header.py`, which writes the plain-ngspice corner headers that the design benches include (`make corners`) |
| `tests/` | pytest tests of the measurements, the model, the plant and harness, the loop characterisations, and the fault patches in `faults/` |
| `doc/` | control logic and registers, design review, design notes, plots |
