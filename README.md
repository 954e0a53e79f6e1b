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

Every figure below comes from one `.ci/run` on a clean clone of revision f0e552e (its `signoff
run signoff/lane.toml`), on the schematics with estimated wire loads (nothing is drawn yet), at the
three corners of the specification: tt_025C_1v80, ss_100C_1v71 (1.71 V, 100 C, resistors and
capacitors high) and ff_n40C_1v89 (1.89 V, -40 C, low). Loop rows are measured at the codes that
the RTL held after training in Icarus on curves that each bench measured on transistors at its
corner. The lane bench sends 197 bits of the RTL's PRBS7 through the whole transistor lane (loop
blocks included), the channel and the far-end pads in ngspice from a 45 % bench clock, and compares
127 of them with its own PRBS7, so it proves no low error rate. ngspice's devices are noiseless in
transient, so the lane's eye is the noiseless eye of that pattern. The model's eye is an estimate
at a BER of 1e-12 with the RJ and DJ it states as a dual-Dirac pair and no voltage noise.

| Row | Limit | tt_025C_1v80 | ss_100C_1v71 | ff_n40C_1v89 | Status | Bench |
|---|---|---|---|---|---|---|
| bit_errors (of bits_counted) | 0 | 0 | 0 | 0 | met | lane |
| bits_counted | at least 127 | 127 | 127 | 127 | met | lane |
| eye_height (mV) | at least 60 at ss | 143.3 | 156.8 | 131.1 | met at ss on the schematic, extracted line not drawn | lane |
| eye_width (UI) | at least 0.55 at ss (stretch 0.62) | 0.8906 | 0.8594 | 0.9062 | met at ss on the schematic | lane |
| power (mW) | at most 200 at tt | 125.9 | 116.9 | 132.8 | met | lane |
| model_eye_error (%) | at most 20 | 1.957 | 0.2607 | 3.091 | met | lane |
| lane CPU (s), whole bench / transient |  | 1078 / 724 | 1097 / 744 | 1156 / 769 |  | lane |
| delay_two_stage, nominal (ps) | 470 to 530 | 495.16 | 489.82 | 503.44 | met | line |
| delay_two_stage, 3 mismatch samples (ps) | 470 to 530 | 480.51, 478.53, 474.58 | 476.43, 477.83, 478.58 | 488.23, 488.93, 476.72 | met | line |
| pulse_peak_spacing (ps) | printed (stretch) | 374.3 | 341.14 | 412.6 | printed | line |
| gain_flatness (dB) | at most 1.5 | 0.529 | 0.765 | 0.99 | met | line |
| delay_loop_polarity (decisions) | 0 | 0 | 0 | 0 | met | line |
| ui_mismatch (ps) | at most 12 | 0.23 | 5.82 | 8.1 | met | duty |
| ui_mismatch_with_mismatch (ps) | at most 12, 3 samples at tt | every sample stopped: balance beyond code 31 |  |  | missed, pending | duty |
| ui_mismatch_uncorrected (ps) | printed (stretch) | 58.19 | 18.29 | 106.11 | printed | duty |
| dcc_step (ps) | at most 4 (stretch) | 3.85 | 3.954 | 3.408 | met | duty |
| dcc_range (ps) | at least 120 (stretch) | 114.64 | 118.4 | 102.62 | missed | duty |
| duty_loop_polarity (decisions) | 0 | 0 | 0 | 0 | met | duty |
| deemphasis_max (dB) | at least 8 | 8.49 | 8.6 | 8.46 | met | driver |
| deemphasis_off (dB) | at most 0.1 | -0.00412 | 0.00804 | 0.0124 | met | driver |
| pad_capacitance (fF) | at least 200 | 252 | 290 | 214 | met | driver |
| launch amplitude, P0 (mVppd) | printed | 788 | 842 | 735 | printed | driver |
| cold_training (us) | at most 20 | 13.24 | 13.24 | 13.24 | met | model |
| cold_training_stretch (us) | at most 8 (stretch) | 13.24 | 13.24 | 13.24 | missed | model |
| idle_return (us) | printed (stretch) | 9.356 | 9.356 | 9.356 | printed | model |
| model_eye_height (mV), BER 1e-12 | printed (stretch) | 124.0 | 137.6 | 101.6 | printed | model |
| model_rj (ps rms) | printed (stretch) | 0.5658 | 0.2763 | 9.213 | printed | model |
| model_dj (ps pp) | printed (stretch) | 12.66 | 14.22 | 7.015 | printed | model |
| held delay and duty codes |  | 42.5, 27.5 | 36.5, 28.5 | 43, 25.5 |  | model |
| model bench CPU (s) |  | 303 | 298 | 357 |  | model |
| channel_loss (dB) | 14 to 14.5 | 14.20 |  |  | met | channel |
| channel_pulse_fit (%) | at most 5 | 0.0349 |  |  | met | channel |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 6 cases, 0 unknowns | 0 failures of 21 cases, 0 unknowns |  |  | met | logic |
| flow rows | as locked |  |  |  | not built, pending |  |

The logic bench runs the RTL in Icarus on synthetic plants, so no corner applies to it. The model's
RJ is the clock buffer's output noise at its DC crossing over the clock's slew. At ff_n40C_1v89 the
mirrored-edge buffer's crossing has a small-signal gain of about 800 in a DC sweep and 17,000 in the
model's own noise deck (see the note on the CML clock buffer's duty offset), so its 9.21 ps reads
high against 0.57 ps at tt and 1.29 ps with the first buffer; we have not found why the two decks
differ.

The far-end eye at tt_025C_1v80 from the lane bench of that run, the training trace from the lane
bench's model part at tt_025C_1v80 (the RTL in Icarus on the loop curves measured on transistors at that corner),
and the channel's insertion loss from the channel model:

![far-end eye at typical](doc/plots/lane_eye_tt_025C_1v80.png)
![training trace at typical](doc/plots/training_tt_025C_1v80.png)
![channel insertion loss](doc/plots/channel_loss.png)

Supply current at typical by block, from `tools/power_by_block.py` on the lane bench's run folder
of that CI run at its held codes (dll 42.5, dcc 27.5): the whole lane deck with each block on its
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
| `tools/` | `corner_header.py`, which writes the plain-ngspice corner headers that the design benches include (`make corners`), and `power_by_block.py`, which splits the lane's supply current by block from a lane run folder |
| `tests/` | pytest tests of the measurements, the model, the plant and harness, the loop characterisations, and the fault patches in `faults/` |
| `doc/` | control logic and registers, design review, design notes, plots |
