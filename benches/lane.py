#!/usr/bin/env python3
"""Lane bench: PRBS7 at 2 Gb/s through the transistor lane, pads and channel."""

import argparse
import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dewtap import measure, prbs  # noqa: E402

UI = 500e-12
SER_PERIOD = 4e-9
STD_CELLS = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# pre/main/post units
PRESETS = {"P0": (0, 32, 0), "P1": (0, 26, 6), "P2": (3, 21, 8), "P3": (0, 22, 10)}

# Codes held by the lane until the logic trains them. The delay code gives about 250 ps a stage
# at typical and the duty code is the corrector's centre.
PRESET = "P2"
DLL_CODE = 36
DCC_CODE = 16

SKIP_BITS = 24
COUNTED_BITS = 127
TAIL_BITS = 8
LATENCY_GUESS = 13e-9
SEARCH = 8e-9


def bus(name, width, value):
    return [(f"{name}{k}", (value >> k) & 1) for k in range(width)]


def code_pins(preset, dll_code, dcc_code):
    pre, main, post = PRESETS[preset]
    return (bus("dll", 6, dll_code) + bus("dcc", 5, dcc_code) + bus("pre", 3, pre)
            + bus("main", 6, main) + bus("post", 4, post))


def ser_groups(words):
    """What the 16:8 stage sends: the low byte of each word, then the high byte."""
    groups = []
    for word in words:
        groups += [int(word) & 0xFF, int(word) >> 8]
    return groups


def data_sources(words):
    """PWL sources into the eight output flip-flops, each byte held around its clk250 edge."""
    groups = ser_groups(words)
    lines = []
    for k in range(8):
        level = groups[0] >> k & 1
        points = [(0.0, level)]
        for m in range(1, len(groups)):
            new = groups[m] >> k & 1
            edge = m * SER_PERIOD + SER_PERIOD / 2
            points.append((edge - 25e-12, level))
            points.append((edge + 25e-12, new))
            level = new
        pwl = " ".join(f"{t * 1e9:.4f}n {'{vdd}' if b else '0'}" for t, b in points)
        lines.append(f"vser{k} ser_src{k} 0 pwl({pwl})")
        lines.append(f"rser{k} ser_src{k} ser_d{k} 50")
    return lines


def deck(header, netlist, top, channel, words, codes, t_stop):
    lines = [
        "* dewtap lane, PRBS7 through pads and channel",
        f".include {header}",
        f".include {netlist}",
    ]
    lines += [f".include {path}" for path in top]
    lines += [
        f".include {channel}",
        f".include {STD_CELLS}",
        "",
        "* supplies",
        "vdd vdd 0 {vdd}",
        "vlogic vdd_logic 0 {vdd}",
        "vrx vdd_rx 0 {vdd}",
        "iref vdd iref 100u",
        "",
        "* bench clocks behind 50 ohm",
    ]
    for name, period in (("clk250", 4e-9), ("clk500", 2e-9), ("clk1g", 1e-9)):
        high = period / 2 - 50e-12
        lines.append(f"v{name} {name}_src 0 pulse(0 {{vdd}} 0 50p 50p {high * 1e12:.1f}p "
                     f"{period * 1e12:.1f}p)")
        lines.append(f"r{name} {name}_src {name} 50")
    lines += ["", "* output register of the logic, on its own supply"]
    lines += data_sources(words)
    for k in range(8):
        lines.append(f"xff{k} clk250 ser_d{k} 0 0 vdd_logic vdd_logic ser{k} "
                     "sky130_fd_sc_hd__dfxtp_1")
    lines += ["", "* static codes"]
    for pin, value in codes:
        lines.append(f"r{pin} {pin} {'vdd' if value else '0'} 1k")
    pins = " ".join(pin for pin, _ in codes)
    lines += [
        "",
        "* transmitter",
        "xtx " + " ".join(f"ser{k}" for k in range(8))
        + f" clk250 clk500 clk1g iref {pins} txp txn vdd 0 dewtap_tx",
        "",
        "* channel, far-end pads and receiver",
        "xchannel txp txn farp farn channel",
        "xpadfp farp vdd_rx 0 pad_esd",
        "xpadfn farn vdd_rx 0 pad_esd",
        "rrx farp farn 100",
        "",
        # The kit varactor's model overflows cosh in direct and gmin-stepped operating-point
        # iterations at some corners, so the operating point is found by source stepping.
        ".control",
        "set num_threads=1",
        "option noinit",
        "option noopiter",
        "option gminsteps=0",
        f"tran 2p {t_stop * 1e9:.3f}n 0 5p",
        "wrdata far.txt v(farp)-v(farn)",
        "wrdata supply.txt i(vdd)",
        "wrdata near.txt v(txp)-v(txn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def eye_plot(path, t, v, t_first, count, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.5, 3), dpi=80)
    span = 2 * UI
    for k in range(count - 1):
        start = t_first + k * UI - UI
        window = (t >= start) & (t <= start + span)
        axes.plot((t[window] - start) * 1e12, v[window] * 1e3, color="tab:blue", lw=0.4,
                  alpha=0.5)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--top", action="append",
                        help="level above the leaf cells, in order (default: delay line, lane)")
    parser.add_argument("--channel", default=str(ROOT / "build/channel/channel.spice"))
    args = parser.parse_args()
    top = ([str(pathlib.Path(path).resolve()) for path in args.top] if args.top
           else [str(ROOT / "analog/delay_line.spice"), str(ROOT / "analog/dewtap_tx.spice")])

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not header or not netlist or not vdd:
        sys.exit("lane: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set "
                 "(run it through signoff)")
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="lane_"))
    work.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    total = SKIP_BITS + COUNTED_BITS + TAIL_BITS
    total += -total % 16 + 16
    words = prbs.words16(prbs.prbs7(total))
    bits = prbs.bits_from_words16(words)
    t_skip = SER_PERIOD + SKIP_BITS * UI
    t_stop = t_skip + LATENCY_GUESS + SEARCH + (COUNTED_BITS + 2) * UI
    codes = code_pins(PRESET, DLL_CODE, DCC_CODE)

    (work / "lane.sp").write_text(deck(header, netlist, top, args.channel, words, codes, t_stop))
    run = subprocess.run(["ngspice", "-b", "lane.sp", "-o", "lane.log"], cwd=work)
    cpu = os.times().children_user + os.times().children_system
    log = (work / "lane.log").read_text(errors="replace") if (work / "lane.log").exists() else ""
    failed = [line for line in log.splitlines() if line.lower().startswith("error")]
    if run.returncode != 0 or failed or not (work / "far.txt").exists():
        sys.exit(f"lane: ngspice failed (exit {run.returncode}), see {work / 'lane.log'}")

    t, v = measure.read_wave(work / "far.txt")
    sent = bits[SKIP_BITS:SKIP_BITS + COUNTED_BITS]
    t_lo = t_skip + LATENCY_GUESS - SEARCH
    t_hi = t_skip + LATENCY_GUESS + SEARCH
    t_first = measure.find_delay(t, v, sent, UI, t_lo, t_hi, UI / 32)
    received = measure.decide(measure.sample(t, v, t_first, UI, COUNTED_BITS))
    errors = measure.count_errors(sent, received)
    eye = measure.eye(t, v, sent, t_first, UI)

    ts, current = measure.read_wave(work / "supply.txt")
    window = (t_first - UI / 2, t_first + (COUNTED_BITS - 0.5) * UI)
    power = measure.average_power(ts, -current, float(vdd), *window)

    eye_plot(work / "eye.png", t, v, t_first, COUNTED_BITS,
             f"lane, schematic, {corner}, PRBS7 {COUNTED_BITS} bits, {PRESET}")

    print(f"bit_errors = {errors}")
    print(f"bits_counted = {len(sent)}")
    print(f"eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"eye_width_ui = {eye.width_ui:.3f}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"latency_ns = {(t_first - t_skip) * 1e9:.3f}")
    print(f"bits_simulated = {t_stop / UI:.0f}")
    print(f"cpu_seconds = {cpu:.1f}")


if __name__ == "__main__":
    main()
