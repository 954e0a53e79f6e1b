#!/usr/bin/env python3
"""Stage bench: the drain's net capacitance and conductance, which the negative capacitance must leave positive."""

import math
import os
import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import core  # noqa: E402

PROBE_HZ = 1e9

# Tuning from below the fast corner's lock to above the slow one's, in absolute volts; the net
# capacitance is least where the varactor is smallest.
VTUNE_POINTS = (0.8, 1.0, 1.2, 1.4, 1.6)


def stage_deck(header, netlist):
    lines = ["* three stages, the middle one's drains probed", f".include {header}", f".include {netlist}"]
    lines += [
        "",
        "* supply",
        "vdd vdd 0 {vdd}",
        "",
        # Each stage takes its bias from a pmos mirror output, as the block's own mirror gives it.
        "* bias mirror, 100 uA a stage",
        "iref pbias 0 100u",
        "xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58",
    ]
    for k in (1, 2, 3):
        lines.append(f"xmp{k} bias{k} pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 "
                     "ad=5.8 as=5.8 pd=40.58 ps=40.58")
    lines += [
        "",
        "* tuning behind the DAC's span resistor",
        "vtune_src dac_out 0 dc 1.2",
        "xrdac dac_out vtune 0 sky130_fd_pr__res_high_po w=1 l=1.7",
        "",
        "* first stage's input at the CML mux's level behind its 270 ohm loads",
        "vinp srcp 0 dc {vdd-0.2}",
        "vinn srcn 0 dc {vdd-0.2}",
        "rsrcp srcp inp 270",
        "rsrcn srcn inn 270",
        "",
        "* stages, the third is the probed drains' load",
        "xs1 inp inn d1p d1n vtune bias1 vdd 0 ap_stage",
        "xs2 d1p d1n d2p d2n vtune bias2 vdd 0 ap_stage",
        "xs3 d2p d2n d3p d3n vtune bias3 vdd 0 ap_stage",
        "",
        # The probe carries no DC, so it moves no operating point.
        "* differential current probe on the middle drains",
        "iprobep 0 d2p dc 0 ac 1",
        "iproben 0 d2n dc 0 ac -1",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def point_commands(vtune):
    return [
        f"alter vtune_src dc = {vtune:.4f}",
        "destroy all",
        f"ac lin 1 {PROBE_HZ:.6g} {PROBE_HZ:.6g}",
        # one side's admittance: the differential voltage is twice one side's swing
        "let y_side = 2/(v(d2p)-v(d2n))",
        "let y_re = real(y_side)",
        "let y_im = imag(y_side)",
        "print y_re y_im",
    ]


def net_capacitance_ff(values):
    return values["y_im"] / (2 * math.pi * PROBE_HZ) * 1e15


def measure_stage(header, netlist, work_dir):
    work_dir = pathlib.Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    deck = work_dir / "stage.sp"
    deck.write_text(stage_deck(header, netlist))
    before = os.times()
    session = core.Session(deck, work_dir)
    points = []
    try:
        session.run(core.SETUP)
        for vtune in VTUNE_POINTS:
            values = core.printed(session.run(point_commands(vtune)), ("y_re", "y_im"))
            points.append((vtune, net_capacitance_ff(values), values["y_re"]))
    finally:
        session.close()
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return points, cpu


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.exit("stage: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run it through signoff)")
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="stage_"))
    try:
        points, cpu = measure_stage(header, netlist, work)
    except (core.BenchError, OSError) as error:
        sys.exit(f"stage: {error}")

    for vtune, cap, conductance in points:
        print(f"stage: vtune {vtune:.2f} V, drain net capacitance {cap:.2f} fF a side, "
              f"conductance {conductance * 1e6:.1f} uS, at {PROBE_HZ / 1e9:.0f} GHz")
    print(f"stage: CPU {cpu:.1f} s")
    least = min(points, key=lambda point: point[1])
    print(f"drain_cap_margin_ff = {least[1]:.2f}")
    print(f"drain_cap_margin_vtune_v = {least[0]:.2f}")
    print(f"drain_conductance_us = {min(point[2] for point in points) * 1e6:.1f}")


if __name__ == "__main__":
    main()
