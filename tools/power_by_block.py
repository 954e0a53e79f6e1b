#!/usr/bin/env python3
"""Supply current of each block of the lane, from the lane deck with one sense source a block.

Usage: power_by_block.py RUN_DIR DLL DCC [WORK_DIR] [--bank BANK]

RUN_DIR is a lane or model run folder of `signoff sim` (its header.spice and cells.spice), DLL and
DCC the held codes (halves as .5), BANK the corrector's held offset bank (default 4, the reset). Each block instance of dewtap_tx and dewtap_loops takes vdd
through its own 0 V source, and the currents are averaged over the last word-clock period of a
short run from the operating point, so the CMOS blocks' switching is in them.
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lane  # noqa: E402
import pulses  # noqa: E402

STOP = 12e-9
AVERAGE_FROM = 8e-9
TOPS = ("dewtap_tx", "dewtap_loops")


def joined(lines):
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def split_supply(path, work):
    """A copy of a top-level file in which each instance draws vdd through its own source."""
    lines, sources, names = [], [], []
    for line in joined(pathlib.Path(path).read_text().splitlines()):
        tokens = line.split()
        if tokens and tokens[0].lower().startswith(".ends"):
            lines += sources
            sources = []
        elif tokens and tokens[0].lower().startswith("x") and "vdd" in tokens:
            name = tokens[0]
            line = " ".join(f"vdd_{name}" if token == "vdd" else token for token in tokens)
            sources.append(f"vsense_{name} vdd vdd_{name} 0")
            names.append(name)
        lines.append(line)
    copy = work / pathlib.Path(path).name
    copy.write_text("\n".join(lines) + "\n")
    return str(copy), names


def main():
    arguments = sys.argv[1:]
    bank = 4
    if "--bank" in arguments:
        at = arguments.index("--bank")
        if at + 1 >= len(arguments) or not arguments[at + 1].isdigit():
            sys.exit(__doc__)
        bank = int(arguments[at + 1])
        del arguments[at:at + 2]
    if len(arguments) not in (3, 4) or not 0 <= bank < 16:
        sys.exit(__doc__)
    run = pathlib.Path(arguments[0]).resolve()
    dll, dcc = float(arguments[1]), float(arguments[2])
    work = pathlib.Path(arguments[3] if len(arguments) == 4 else "build/power").resolve()
    work.mkdir(parents=True, exist_ok=True)
    header, netlist = str(run / "header.spice"), str(run / "cells.spice")

    loops, loop_blocks = split_supply(ROOT / "analog/dewtap_loops.spice", work)
    top, top_blocks = split_supply(ROOT / "analog/dewtap_tx.spice", work)
    includes = [loops, top]
    units = lane.PRESETS[lane.PRESET]
    pins = lane.code_pins(units, int(dll), int(dcc), round(2 * (dll % 1)), round(2 * (dcc % 1)),
                          dcc_bank=bank)
    text = lane.deck(header, netlist, includes, str(ROOT / "build/channel/channel.spice"),
                     lane.rtl_bytes(work, 16), pins, STOP)

    sources = ["vdd"] + [f"v.xtx.vsense_{name}" for name in top_blocks if name != "xloops"]
    sources += [f"v.xtx.xloops.vsense_{name}" for name in loop_blocks]
    control = [".control", "set num_threads=1", *pulses.OP_OPTIONS, *pulses.TRANSIENT_OPTIONS,
               "save " + " ".join(f"i({source})" for source in sources),
               f"tran 2p {STOP * 1e9:.1f}n 0 {lane.MAX_STEP * 1e12:g}p"]
    for k, source in enumerate(sources):
        control += [f"meas tran mean{k} avg i({source}) from={AVERAGE_FROM * 1e9:.1f}n "
                    f"to={STOP * 1e9:.1f}n",
                    f"echo \"block {source.split('_', 1)[-1] if k else 'lane'} = $&mean{k}\""]
    control += ["quit", ".endc", ".end"]
    deck = text.split(".control")[0] + "\n".join(control) + "\n"

    # the lane bench's own chain of operating-point and solver fallbacks
    code, log, failed, log_path = pulses.ngspice(work, "power", deck)

    # The varactor's cosh overflow is printed while source or gmin stepping finds the operating
    # point, and it counts only once the stepping has completed.
    lines = log.splitlines()
    done = max((k for k, line in enumerate(lines) if "stepping completed" in line.lower()),
               default=-1)
    failed = [line for k, line in enumerate(lines) if line in failed
              and not (k < done and "out of range for cosh" in line)]
    currents = {}
    for line in log.splitlines():
        if line.startswith("block "):
            name, _, value = line[len("block "):].partition(" = ")
            currents[name] = float(value)
    if code != 0 or failed or len(currents) != len(sources):
        sys.exit(f"power_by_block: ngspice failed or measured {len(currents)} of {len(sources)} "
                 f"currents, see {log_path}")

    # the bench's own vdd source delivers negative current
    currents["lane"] = -currents["lane"]
    for name, current in currents.items():
        print(f"{name} = {current * 1e3:.3f} mA")


if __name__ == "__main__":
    main()
