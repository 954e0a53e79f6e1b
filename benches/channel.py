"""Channel bench: loss at 1 GHz and the netlist's pulse against the FFT of S21 over the model's window."""

import argparse
import os
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dewtap import channel, model  # noqa: E402

NETLIST = ROOT / "build" / "channel" / "channel.spice"

SOURCE_OHM = 50.0
LOAD_OHM = 50.0
PULSE_START = 1e-9
PULSE_EDGE = 50e-12
PULSE_WIDTH = 500e-12         # one UI at 2 Gb/s, between 50 % points
PULSE_VOLT = 1.0              # differential at the sources
TIME_STEP = 1e-12

# A 1 ps step gave the same error within 2e-6 of the peak, at seven times the CPU
MAX_STEP = 5e-12

# The model's window of channel tail, which is longer than the lane's transient (about 100 ns)
STOP_TIME = model.WINDOW * model.STEP
FFT_POINTS = 2 ** 20          # 1.05 us window on the 1 ps grid
TAIL_STEP = 64e-12
TAIL_POINTS = 2 ** 21         # 134 us window, 128 of the fine ones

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
tran {step} {stop} 0 {max_step}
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


def periodic_pulse(step, points):
    """Far-end differential pulse from S21 on the grid n step, periodic in points steps."""
    corner_times, corner_volts = pulse_corners()
    source = PULSE_VOLT * np.interp(np.arange(points) * step, corner_times, corner_volts,
                                    right=0.0)
    freqs_hz = np.fft.rfftfreq(points, step)
    s21 = channel.s_parameters(freqs_hz)[:, 1, 0]

    # Source and load both equal the 50 ohm reference, so the far end is S21 times half the source.
    return np.fft.irfft(np.fft.rfft(source) * s21 * LOAD_OHM / (SOURCE_OHM + LOAD_OHM), points)


def fft_pulse(stop=STOP_TIME):
    """Far-end differential pulse from S21, on the 1 ps grid from 0 to stop."""
    fine = periodic_pulse(TIME_STEP, FFT_POINTS)

    # The skin tail is still 1e-5 of the peak at 1 us, and wrapping it onto the fine
    # window would add 9e-6 everywhere. The wrapped part is taken out with the tail from
    # a coarse window that holds a whole number of fine ones.
    coarse = periodic_pulse(TAIL_STEP, TAIL_POINTS)
    per_window = int(round(FFT_POINTS * TIME_STEP / TAIL_STEP))
    if TAIL_POINTS % per_window or abs(per_window * TAIL_STEP - FFT_POINTS * TIME_STEP) > 1e-3 * TIME_STEP:
        raise ValueError("the coarse window must hold a whole number of fine windows")
    wrapped = coarse.reshape(-1, per_window)[1:].sum(axis=0)

    times = np.arange(int(round(stop / TIME_STEP)) + 1) * TIME_STEP
    if times.size > FFT_POINTS:
        raise ValueError("the check runs past the fine window")
    return fine[:times.size] - np.interp(times, np.arange(per_window) * TAIL_STEP, wrapped)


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
        step=TIME_STEP, stop=STOP_TIME, max_step=MAX_STEP, output=output))

    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (work / "channel_pulse.log").write_text(log)
    if result.returncode != 0 or any(line.startswith("Error") for line in log.splitlines()):
        sys.exit(f"ngspice failed (exit {result.returncode}), see {work / 'channel_pulse.log'}")
    if not output.exists():
        sys.exit(f"ngspice wrote no waveform, see {work / 'channel_pulse.log'}")

    data = np.loadtxt(output, skiprows=1, ndmin=2)
    return data[:, 0], data[:, 1] - data[:, 2]


def pulse_errors(times, volts, reference, stop=STOP_TIME, step=TIME_STEP, ui=PULSE_WIDTH):
    """Peak-normalised errors of a pulse against its reference on the grid n step.

    Returns the largest error from 0 to stop, and the largest sum of the errors
    taken one UI apart, over the phases of one UI.
    """
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    span = np.arange(int(round(stop / step)) + 1) * step
    if times.size < 2 or times.shape != volts.shape:
        raise ValueError("pulse waveform is empty or garbled")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(volts))):
        raise ValueError("pulse waveform is not finite")
    if np.any(np.diff(times) < 0) or times[0] > 0 or times[-1] < span[-1] * (1 - 1e-9):
        raise ValueError(f"pulse waveform does not run in order from 0 to {stop:.4g} s")
    if reference.size < span.size:
        raise ValueError("reference pulse is shorter than the span")
    peak = np.abs(reference).max()
    if not peak > 0:
        raise ValueError("reference pulse is zero")

    error = np.abs(np.interp(span, times, volts) - reference[:span.size]) / peak
    per_ui = int(round(ui / step))
    cursor_sum = max(error[phase::per_ui].sum() for phase in range(per_ui))
    return error.max(), cursor_sum


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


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
    try:
        error, cursor_sum = pulse_errors(spice_times, spice_volts, fft_pulse())
    except ValueError as failure:
        sys.exit(f"{failure}, see {work / 'channel_pulse.log'}")

    # Loss of the scikit-rf network itself, not of the fitted netlist
    print(f"loss_1ghz_db = {channel.loss_db(1e9):.4f}")
    print(f"pulse_error_pct = {100 * error:.4f}")
    print(f"pulse_error_sum_pct = {100 * cursor_sum:.4f}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
