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

Every figure below comes from one `signoff run signoff/lane.toml` of this revision, on the
schematics with estimated wire loads (nothing is drawn yet), at the three corners of the
specification: tt_025C_1v80, ss_100C_1v71 (1.71 V, 100 C, resistors and capacitors high) and
ff_n40C_1v89 (1.89 V, -40 C, low). The lane bench sends 203 bits of PRBS7 through the whole
transistor lane, the channel and the far-end pads in ngspice and compares 127 of them with the bits
sent, so it proves no low error rate. ngspice's devices are noiseless in transient, so the eye is
the noiseless eye of that pattern. The Worst column is the worst value over the corners that the
row names.

| Row | Limit | Worst | Corner | Status | Source | Bench |
|---|---|---|---|---|---|---|
| prbs_typical | 0 bit errors | 0 of 127 | tt_025C_1v80 | met | schematic | lane |
| prbs_typical_bits | at least 127 bits | 127 | tt_025C_1v80 | met | schematic | lane |
| prbs_every_corner | 0 bit errors | 0 of 127 at each corner | all three | met | schematic | lane |
| prbs_every_corner_bits | at least 127 bits | 127 | all three | met | schematic | lane |
| eye_height_slow | at least 60 mV | 167.1 mV | ss_100C_1v71 | met on the schematic, extracted line not drawn yet | schematic | lane |
| eye_width_slow | at least 0.55 UI | 0.797 UI | ss_100C_1v71 | met on the schematic, extracted line not drawn yet | schematic | lane |
| eye_width_slow_stretch | at least 0.62 UI (stretch) | 0.797 UI | ss_100C_1v71 | met on the schematic | schematic | lane |
| lane_power | at most 200 mW | 97.5 mW | tt_025C_1v80 | met | schematic | lane |
| model_agreement | at most 20 % |  |  | pending, no model yet |  |  |
| delay_two_stage | 470 to 530 ps |  |  | pending, no line bench yet |  |  |
| pulse_peak_spacing | printed (stretch) |  |  | pending, no line bench yet |  |  |
| gain_flatness | at most 1.5 dB |  |  | pending, no line bench yet (first cut 5.1 to 7.0 dB in its design bench) |  |  |
| ui_mismatch | at most 12 ps |  |  | pending, no duty bench yet |  |  |
| ui_mismatch_with_mismatch | at most 12 ps, 3 samples |  |  | pending, no duty bench yet |  |  |
| ui_mismatch_uncorrected | printed (stretch) |  |  | pending, no duty bench yet |  |  |
| dcc_step | at most 4 ps (stretch) |  |  | pending, no duty bench yet |  |  |
| dcc_range | at least 120 ps (stretch) |  |  | pending, no duty bench yet |  |  |
| deemphasis_max | at least 8 dB | 8.46 dB | ff_n40C_1v89 | met | schematic | driver |
| deemphasis_off | at most 0.1 dB | 0.012 dB | ff_n40C_1v89 | met | schematic | driver |
| pad_capacitance | at least 200 fF | 213.6 fF | ff_n40C_1v89 | met | schematic | driver |
| cold_training | at most 20 us |  |  | pending, no model yet |  |  |
| cold_training_stretch | at most 8 us (stretch) |  |  | pending, no model yet |  |  |
| idle_return | printed (stretch) |  |  | pending, no model yet |  |  |
| model_eye_height, model_rj, model_dj | printed (stretch) |  |  | pending, no model yet |  |  |
| channel_loss | 14 to 14.5 dB | 14.20 dB | tt_025C_1v80 | met | channel model | channel |
| channel_pulse_fit | at most 5 % | 0.035 % | tt_025C_1v80 | met | channel model and its ngspice fit | channel |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 6 cases, 0 unknowns |  |  | pending, no logic yet |  |  |
| flow_routing, flow_setup_slack, flow_hold_slack, flow_derate, flow_period_fast_clock, flow_period_logic_clock | as locked |  |  | pending, no flow yet |  |  |

The far-end eye at tt_025C_1v80 from the lane bench of that run (schematic, PRBS7, 127 bits,
preset P2), and the channel's insertion loss from the channel model:

![far-end eye at typical](doc/plots/lane_eye_tt_025C_1v80.png)
![channel insertion loss](doc/plots/channel_loss.png)

| Corner | Eye height (mV) | Eye width (UI) | Power (mW) | Latency to far end (ns) |
|---|---|---|---|---|
| tt_025C_1v80 | 153.3 | 0.828 | 97.5 | 14.77 |
| ss_100C_1v71 | 167.1 | 0.797 | 90.0 | 14.99 |
| ff_n40C_1v89 | 135.6 | 0.828 | 103.0 | 14.62 |

The lane holds preset P2 (3/21/8 units), delay code 36 (about 250 ps a stage at typical) and duty
code 16 at every corner. Eye width is the span of sampling phases, in steps of 1/64 UI, where the
lowest one stays above the highest zero.


Supply current at typical by block, from each block's own design bench with 100 uA bias inputs
(schematic), against the budget of the architecture:

| Block | mA | Budget (mA) |
|---|---|---|
| driver, preset P0 | 15.1 | 16 |
| pre-drivers, pre, main and post | 10.4 | 12 |
| delay line, four stages, tap followers and dummies | 19.4 | 20 |
| CML mux and CML clock buffer | 5.6 | 8 |
| CMOS muxes, clock buffers and duty corrector | 1.0 | 5 |
| bias and tuning DAC | 1.9 | 3 |
| sum | 53.4 (96 mW) | 64 without the replica and reference buffer |

The lane bench measures 97.5 mW for the whole lane at typical, which agrees with the sum.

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
