# dewtap

dewtap is a 2 Gb/s NRZ current-mode transmitter lane for SKY130 at 1.8 V. It takes 16-bit words at
125 MHz from a line-card ASIC, serializes them at half rate, and drives a 100 ohm copper backplane
pair through a three-tap FFE. The taps are spaced by tunable first-order all-pass stages rather
than flip-flops, and a 16 mA segmented CML driver with 50 ohm loads sums them at the pad. This
first lane holds fixed codes (preset P2, a delay code of about 250 ps a stage, the duty
corrector's centre code). The delay and duty loops, their logic and the statistical model follow.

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

RESULTS_TABLE

## Set-up and use

These two commands do all the set-up on a fresh machine of this project's kind, from the
repository's root:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, builds the channel netlist, runs the whole transistor lane at tt_025C_1v80, prints its figures and writes `doc/plots/lane_eye_tt_025C_1v80.png` |
| `make test` | installs the Python packages, builds the channel netlist and runs the tests (`pytest`) |

`make signoff` runs `signoff run` on every configuration in `signoff/`, and `CORNER=ss_100C_1v71
make lane` runs the lane at another corner. The project needs these tools on the PATH: `signoff`
(the project's sign-off command), ngspice 45, python3 with pip, and the SKY130 PDK under
`$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.

## Layout

| Path | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block on the SKY130 kit, and `dewtap_tx.spice`, the top level |
| `benches/` | sign-off benches (`lane.py`, `driver.spice`, `channel.py`), design benches in `blocks/`, and a behavioural stand-in of the transmitter in `behavioural/` that is never signed off |
| `dewtap/` | Python: the channel model, PRBS generators and the lane's measurements |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `tests/` | pytest tests of the measurements and the channel |
| `doc/` | design review, design notes, plots |
