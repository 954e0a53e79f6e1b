"""Channel bench: loss at 1 GHz and the netlist's pulse against the FFT of S21."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dewtap import channel  # noqa: E402

NETLIST = ROOT / "build" / "channel" / "channel.spice"

SOURCE_OHM = 50.0
LOAD_OHM = 50.0
PULSE_START = 1e-9
PULSE_EDGE = 50e-12
PULSE_WIDTH = 500e-12         # one UI at 2 Gb/s, between 50 % points
PULSE_VOLT = 1.0              # differential at the sources
TIME_STEP = 1e-12
STOP_TIME = 30e-9
FFT_POINTS = 2 ** 18          # 262 ns window, so the wrapped tail stays below 1e-4 of the peak

DECK = """\
channel pulse bench
.include {netlist}

vsp srcp 0 pwl({pwl_positive})
vsn srcn 0 pwl({pwl_negative})
rsp srcp inp {source_ohm}
rsn srcn inn {source_ohm}
xchannel inp inn outp outn channel
rlp outp 0 {load_ohm}
rln outn 0 {load_ohm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
wrdata {output} v(outp) v(outn)
quit
.endc
.end
"""


def pulse_corners():
    rise_end = PULSE_START + PULSE_EDGE
    fall_start = PULSE_START + PULSE_WIDTH
    fall_end = fall_start + PULSE_EDGE
    times = [0.0, PULSE_START, rise_end, fall_start, fall_end]
    volts = [0.0, 0.0, 1.0, 1.0, 0.0]
    return times, volts


def pwl_text(scale):
    times, volts = pulse_corners()
    return " ".join(f"{t:.6e} {scale * v:.6g}" for t, v in zip(times, volts))


def fft_pulse(times):
    """Far-end differential pulse from S21, on the grid times (uniform, from 0)."""
    corner_times, corner_volts = pulse_corners()
    source = PULSE_VOLT * np.interp(times, corner_times, corner_volts, right=0.0)
    freqs_hz = np.fft.rfftfreq(times.size, TIME_STEP)
    s21 = channel.network(freqs_hz).s[:, 1, 0]

    # Source and load both equal the 50 ohm reference, so the far end is S21 times half the source.
    return np.fft.irfft(np.fft.rfft(source) * s21 * LOAD_OHM / (SOURCE_OHM + LOAD_OHM), times.size)


def run_spice(netlist, work):
    output = work / "channel_pulse.txt"
    if output.exists():
        output.unlink()
    deck = work / "channel_pulse.spice"
    deck.write_text(DECK.format(
        netlist=netlist.resolve(),
        pwl_positive=pwl_text(PULSE_VOLT / 2),
        pwl_negative=pwl_text(-PULSE_VOLT / 2),
        source_ohm=SOURCE_OHM, load_ohm=LOAD_OHM,
        step=TIME_STEP, stop=STOP_TIME, output=output))

    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (work / "channel_pulse.log").write_text(log)
    if result.returncode != 0 or any(line.startswith("Error") for line in log.splitlines()):
        sys.exit(f"ngspice failed (exit {result.returncode}), see {work / 'channel_pulse.log'}")
    if not output.exists():
        sys.exit(f"ngspice wrote no waveform, see {work / 'channel_pulse.log'}")

    data = np.loadtxt(output, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data[-1, 0] < 0.99 * STOP_TIME:
        sys.exit("ngspice waveform ends before the stop time")
    return data[:, 0], data[:, 1] - data[:, 2]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default=str(NETLIST))
    arguments = parser.parse_args()

    netlist = Path(arguments.netlist)
    if not netlist.is_file():
        sys.exit(f"missing channel netlist {netlist}, build it with {channel.NETLIST_COMMAND}")

    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
        work.mkdir(parents=True, exist_ok=True)
    else:
        work = Path(tempfile.mkdtemp(prefix="channel_"))

    spice_times, spice_volts = run_spice(netlist, work)

    # Both on the FFT's 1 ps grid over the transient's span
    grid = np.arange(FFT_POINTS) * TIME_STEP
    reference = fft_pulse(grid)
    span = grid <= STOP_TIME
    spice_on_grid = np.interp(grid[span], spice_times, spice_volts)
    error = np.abs(spice_on_grid - reference[span]).max() / np.abs(reference).max()

    # Loss of the scikit-rf network itself, not of the fitted netlist
    print(f"loss_1ghz_db = {channel.loss_db(1e9):.4f}")
    print(f"pulse_error_pct = {100 * error:.4f}")


if __name__ == "__main__":
    main()
