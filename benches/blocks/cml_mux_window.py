# run from the project root as python3 benches/blocks/cml_mux_window.py --header build/corners/tt_025C_1v80.spice --work /tmp/mux_window
"""Capture window of the CML mux: cml_mux_tb.spice run over the data phase."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cml_mux_eye as eye  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
CELLS = ["dcc", "clk_cml", "cml_mux2", "ap_stage", "delay_core"]


def deck(header, netlist, phase_ps, code, words, folder):
    lines = open(os.path.join(HERE, "cml_mux_tb.spice")).read().splitlines()
    body = [lines[0], f".include {header}"]
    body += [f".include {path}" for path in netlist]
    for line in lines[1:]:
        # the deck runs in its own folder, so the bench's relative includes are replaced
        if line.startswith(".include"):
            continue
        if line.startswith(".param phase"):
            line = f".param phase={phase_ps}p code={code}"
        body.append(line)
    text = "\n".join(body) + "\n"
    if words != eye.WORDS:
        # a shorter run of the same pattern, for the sweep
        text = re.sub(r"tran 2p \d+n", f"tran 2p {words}n", text)
        text = re.sub(r"to=\d+n", f"to={words - 2}n", text)
    os.makedirs(folder, exist_ok=True)
    open(os.path.join(folder, "deck.sp"), "w").write(text)


def run(args, phase_ps):
    folder = os.path.join(args.work, f"phase_{phase_ps}")
    deck(args.header, args.netlist, phase_ps, args.code, args.words, folder)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    failed = "aborted" in result.stdout or "rror" in result.stdout + result.stderr
    if result.returncode != 0 or failed or not os.path.exists(os.path.join(folder, "mux_wave.txt")):
        raise RuntimeError(f"ngspice failed at {phase_ps} ps, see {folder}")
    t, columns = eye.load(os.path.join(folder, "mux_wave.txt"))
    v = columns[:, 0] - columns[:, 1]
    figures = eye.fold(t, v, eye.prbs7(2 * eye.WORDS), t[-1] - 2.5e-9)
    os.remove(os.path.join(folder, "mux_wave.txt"))
    return phase_ps, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", nargs="*",
                        default=[os.path.join(ROOT, "analog", f"{cell}.spice") for cell in CELLS])
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--code", type=int, default=15)
    parser.add_argument("--words", type=int, default=34)
    parser.add_argument("--step", type=int, default=50)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    if not args.header:
        parser.error("a corner header is needed (--header or SIGNOFF_HEADER)")
    args.header = os.path.abspath(args.header)
    args.netlist = [os.path.abspath(path) for path in args.netlist]

    phases = list(range(0, 1000, args.step))
    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(pool.map(lambda p: run(args, p), phases))

    good = [p for p in phases if results[p]["bit_errors"] == 0]
    for p in phases:
        f = results[p]
        print(f"phase {p} ps: errors {f['bit_errors']}, latency {f['latency_ui']} UI, "
              f"eye {f['eye_height_mv']:.0f} mV, {f['eye_width_ui']:.2f} UI")

    # longest circular run of error-free phases
    ok = np.array([results[p]["bit_errors"] == 0 for p in phases])
    best_start, best_length = 0, 0
    for start in range(len(phases)):
        length = 0
        while length < len(phases) and ok[(start + length) % len(phases)]:
            length += 1
        if length > best_length:
            best_start, best_length = start, length
    print(f"window_start_ps = {phases[best_start]}")
    print(f"window_end_ps = {phases[(best_start + best_length - 1) % len(phases)]}")
    print(f"window_width_ps = {(best_length - 1) * args.step}")
    print(f"phases_open = {len(good)}")


if __name__ == "__main__":
    main()
