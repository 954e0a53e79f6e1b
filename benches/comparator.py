#!/usr/bin/env python3
"""Comparator offset, trim step and decision time on transistors, through the input mux."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dewtap.loops import Comparator  # noqa: E402

CELLS = ("strongarm", "cmp_mux")
COMMON_MODE = 1.0
SOURCE_OHM = 10e3

# Bisections: the one at trim zero spans the whole input range, and the others are centred on
# the threshold that a step of STEP_GUESS predicts
SPAN = 12e-3
STEPS = 11
STEP_GUESS = 0.25e-3
FIT_SPAN = 2.5e-3
FIT_STEPS = 8
TRIMMED_SPAN = 0.6e-3
TRIMMED_STEPS = 7
MAX_STEP = "50p"

# One strobe per search run: precharge from the operating point, strobe at 2 ns, read q at 10 ns
STROBE_START = 2e-9
STROBE_HIGH = 7.95e-9
PERIOD = 16e-9
READ_AT = 10e-9
TIMING_STEP = 1e-3

SEARCHES = ("threshold_zero", "threshold_low", "threshold_high", "threshold_trimmed")
RESULT = re.compile(r"^result (\w+) = (\S+)\s*$", re.M)
FAILED = re.compile(r"^\s*(error|.*\bfailed!)|simulation\(s\) aborted|timestep too small", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def bits(code):
    """Two's complement bits of a trim code, bit 0 first."""
    if not -16 <= code <= 15:
        raise ValueError(f"trim code {code} is outside -16 to 15")
    return [(code & 31) >> k & 1 for k in range(5)]


def design_netlist(work_dir):
    """A netlist file holding the comparator's cells, for runs outside signoff."""
    path = pathlib.Path(work_dir) / "cells.spice"
    path.write_text("".join(f".include {ROOT / 'analog' / cell}.spice\n" for cell in CELLS))
    return path


def standard_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("comparator: PDK_ROOT is not set, so the standard-cell load cannot be found")
    path = pathlib.Path(root, os.environ.get("PDK", "sky130A"), "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not path.exists():
        raise SimulationError(f"comparator: {path} is not in the kit")
    return path


def source_lines(name, node, value):
    """A loop output behind the resistance and capacitance of its last filter section."""
    return [f"v{name} {name}_src vss dc {value} pwl(0 {value} 1 {value})",
            f"xr_{name} {name}_src {node} vss sky130_fd_pr__res_high_po w=1 l=30",
            f"xc_{name} {node} vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22"]


def search_lines(label, centre, span, steps):
    """Bisection over the differential input at the applied trim; leaves the threshold in label."""
    return [
        f"let lo = {centre} - {span}",
        f"let hi = {centre} + {span}",
        "let n = 0",
        f"while n < {steps}",
        "  let mid = (lo + hi) / 2",
        "  let vp = common + mid / 2",
        "  let vn = common - mid / 2",
        "  alter vdllp pwl = [ 0 $&vp 1 $&vp ]",
        "  alter vdlln pwl = [ 0 $&vn 1 $&vn ]",
        f"  tran {MAX_STEP} {READ_AT + 0.2e-9:.4g}",
        f"  meas tran qv find v(q) at={READ_AT:.4g}",
        "  if qv > vmid",
        "    let hi = mid",
        "  else",
        "    let lo = mid",
        "  end",
        "  let n = n + 1",
        "end",
        f"let {label} = (lo + hi) / 2",
        f"let {label}_edge = abs({label} - ({centre})) - {span}",
        f"echo result {label} = $&{label}",
        f"echo result {label}_edge = $&{label}_edge",
    ]


def trim_lines(code_vector):
    return [f"let bit = floor(({code_vector} + 32) / {2 ** k}) - 2 * floor(({code_vector} + 32) / {2 ** (k + 1)})\n"
            f"let level = bit * vhigh\nalter vtrim{k} dc = $&level" for k in range(5)]


def control_lines(common_mode):
    lines = [".control", "set num_threads=1",
             "let vhigh = @vvdd_cmp[dc]", "let vmid = vhigh / 2", f"let common = {common_mode}",
             "echo result vdd = $&vhigh"]
    names = ["lo", "hi", "n", "mid", "vp", "vn", "bit", "level", "code", "trial", "k", "step"]
    names += [name + end for name in SEARCHES for end in ("", "_edge")]
    lines += [f"let {name} = 0" for name in names]

    # thresholds at zero and at both ends of the trim, zero off
    lines += ["let code = 0"] + trim_lines("code") + search_lines("threshold_zero", "0", SPAN, STEPS)
    lines += ["let code = -16"] + trim_lines("code")
    lines += search_lines("threshold_low", f"threshold_zero - {16 * STEP_GUESS}", FIT_SPAN, FIT_STEPS)
    lines += ["let code = 15"] + trim_lines("code")
    lines += search_lines("threshold_high", f"threshold_zero + {15 * STEP_GUESS}", FIT_SPAN, FIT_STEPS)
    lines += ["let step = (threshold_high - threshold_low) / 31"]

    # the logic's search with zero asserted: sign first, then bits 3 to 0 kept while the decision is 1
    lines += ["let vp = common", "alter vdllp pwl = [ 0 $&vp 1 $&vp ]", "alter vdlln pwl = [ 0 $&vp 1 $&vp ]",
              "alter vzero dc = $&vhigh", "let code = -16", "let k = 0", "while k < 5",
              "  if k = 0", "    let trial = 0", "  else", "    let trial = code + 2 ^ (4 - k)", "  end"]
    lines += ["  " + line for line in "\n".join(trim_lines("trial")).split("\n")]
    lines += [f"  tran {MAX_STEP} {READ_AT + 0.2e-9:.4g}", f"  meas tran qv find v(q) at={READ_AT:.4g}",
              "  if qv > vmid", "    let code = trial", "  end", "  let k = k + 1", "end",
              "echo result trim_code = $&code", "alter vzero dc = 0"]

    # residual at the code found
    lines += trim_lines("code")
    lines += search_lines("threshold_trimmed", "threshold_zero + code * step", TRIMMED_SPAN, TRIMMED_STEPS)

    # decision time and supply current at the trimmed code, strobes every 16 ns
    lines += [f"let vp = common + threshold_trimmed / 2 + {TIMING_STEP / 2}",
              f"let vn = common - threshold_trimmed / 2 - {TIMING_STEP / 2}",
              f"let vp_low = common + threshold_trimmed / 2 - {TIMING_STEP / 2}",
              f"let vn_low = common - threshold_trimmed / 2 + {TIMING_STEP / 2}"]
    edges = [STROBE_START + PERIOD * k - 4e-9 for k in (1, 2)]
    lines += [
        f"alter vdllp pwl = [ 0 $&vp_low {edges[0]:.4g} $&vp_low {edges[0] + 0.1e-9:.4g} $&vp "
        f"{edges[1]:.4g} $&vp {edges[1] + 0.1e-9:.4g} $&vp_low 1 $&vp_low ]",
        f"alter vdlln pwl = [ 0 $&vn_low {edges[0]:.4g} $&vn_low {edges[0] + 0.1e-9:.4g} $&vn "
        f"{edges[1]:.4g} $&vn {edges[1] + 0.1e-9:.4g} $&vn_low 1 $&vn_low ]",
        f"tran {MAX_STEP} {STROBE_START + 3 * PERIOD:.4g}",
        f"meas tran q_first find v(q) at={STROBE_START + PERIOD - 0.5e-9:.4g}",
        "meas tran t_clk_rise when v(clk)=vmid rise=2",
        f"meas tran t_q_rise when v(q)=vmid rise=1 from={STROBE_START + PERIOD - 1e-9:.4g}",
        "meas tran t_clk_third when v(clk)=vmid rise=3",
        f"meas tran t_q_fall when v(q)=vmid fall=1 from={STROBE_START + 2 * PERIOD - 1e-9:.4g}",
        f"meas tran i_cmp avg i(vvdd_cmp) from={STROBE_START:.4g} to={STROBE_START + 2 * PERIOD:.4g}",
        f"meas tran i_mux avg i(vvdd_mux) from={STROBE_START:.4g} to={STROBE_START + 2 * PERIOD:.4g}",
        "let rise_delay = t_q_rise - t_clk_rise",
        "let fall_delay = t_q_fall - t_clk_third",
        "let current_cmp = -i_cmp",
        "let current_mux = -i_mux",
    ]
    lines += [f"echo result {name} = $&{name}"
              for name in ("q_first", "rise_delay", "fall_delay", "current_cmp", "current_mux")]
    return lines + [".endc"]


def deck(header, netlist, common_mode=COMMON_MODE):
    lines = ["* comparator through its input mux", f".include {header}", f".include {netlist}",
             f".include {standard_cells()}", "",
             "* supplies",
             "vvdd_cmp vdd_cmp 0 {vdd}", "vvdd_mux vdd_mux 0 {vdd}", "vvdd_logic vdd_logic 0 {vdd}",
             "vvss vss 0 0", "",
             "* delay and duty pairs"]
    lines += source_lines("dllp", "dllp", common_mode) + source_lines("dlln", "dlln", common_mode)
    lines += source_lines("dccp", "dccp", common_mode) + source_lines("dccn", "dccn", common_mode)
    lines += ["", "* controls and trim, CMOS levels", "vsel sel vss 0", "vzero zero vss 0", "vswap swap vss 0"]
    lines += [f"vtrim{k} trim{k} vss 0" for k in range(5)]
    lines += ["", "* strobe behind 50 ohm",
              f"vclk clk_src vss pulse(0 {{vdd}} {STROBE_START:.4g} 50p 50p {STROBE_HIGH:.4g} {PERIOD:.4g})",
              "rclk clk_src clk 50", "",
              "xmux dllp dlln dccp dccn sel zero swap inp inn vdd_mux vss cmp_mux",
              "xcmp inp inn clk trim0 trim1 trim2 trim3 trim4 q vdd_cmp vss strongarm", "",
              "* synchroniser flop of the logic as the load",
              "xsync vss q vss vss vdd_logic vdd_logic q_sync sky130_fd_sc_hd__dfxtp_1",
              "cw_q q vss 10f", ""]
    lines += control_lines(common_mode) + [".end"]
    return "\n".join(lines) + "\n"


def parse(log):
    """Results of one run; raises on a failed simulation or a missing or unreadable result."""
    failure = next((line for line in log.splitlines() if FAILED.search(line)), None)
    if failure is not None:
        raise SimulationError(f"comparator: ngspice reported '{failure.strip()[:160]}'")
    values = {}
    for name, text in RESULT.findall(log):
        try:
            values[name] = float(text)
        except ValueError:
            raise SimulationError(f"comparator: result {name} = {text!r} is not a number") from None
    wanted = ["vdd", "trim_code", "q_first", "rise_delay", "fall_delay", "current_cmp", "current_mux"]
    wanted += [name + end for name in SEARCHES for end in ("", "_edge")]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise SimulationError(f"comparator: the run gave no {', '.join(missing)}")
    return values


def figures(values):
    """Offset, step and the other figures from one run's results."""
    for name in SEARCHES:
        if values[name + "_edge"] > -1e-6:
            raise SimulationError(f"comparator: {name} ({values[name] * 1e3:.3f} mV) lies at the edge "
                                  "of its search span")

    # q = 1 when v(inp) - v(inn) + offset > 0, so each offset is minus its threshold
    step = (values["threshold_high"] - values["threshold_low"]) / 31
    midscale = values["threshold_low"] + 16 * step - values["threshold_zero"]

    if values["q_first"] > values["vdd"] / 2:
        raise SimulationError("comparator: the first timing strobe decided 1 on an input below its threshold")
    delays = [values["rise_delay"], values["fall_delay"]]
    if not all(0 < delay < STROBE_HIGH for delay in delays):
        raise SimulationError(f"comparator: decision delays {delays} are not inside the strobe")
    return {
        "offset_mv": -values["threshold_zero"] * 1e3,
        "trim_step_mv": step * 1e3,
        "trim_midscale_error_mv": midscale * 1e3,
        "trim_code": int(round(values["trim_code"])),
        "residual_mv": -values["threshold_trimmed"] * 1e3,
        "decision_ns": max(delays) * 1e9,
        "comparator_ua": values["current_cmp"] * 1e6,
        "mux_ua": values["current_mux"] * 1e6,
    }


def measure(header, netlist, work_dir, common_mode=COMMON_MODE):
    """Every figure of one run in the header's corner and sample."""
    work = pathlib.Path(work_dir)
    work.mkdir(parents=True, exist_ok=True)
    (work / "comparator.sp").write_text(deck(header, netlist, common_mode))
    run = subprocess.run(["ngspice", "-b", "comparator.sp", "-o", "comparator.log"], cwd=work,
                         capture_output=True, text=True)
    log_path = work / "comparator.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if run.returncode != 0:
        raise SimulationError(f"comparator: ngspice exited with {run.returncode}, see {log_path}")
    return figures(parse(log))


def characterise(header, netlist, work_dir, common_mode=COMMON_MODE):
    """The comparator as the loop plant sees it: offset at trim zero and the step of one trim code."""
    result = measure(header, netlist, work_dir, common_mode)
    return Comparator(offset_v=result["offset_mv"] * 1e-3, trim_step_v=result["trim_step_mv"] * 1e-3)


def mismatch_header(corner_header, seed, work_dir):
    """A design header with the kit's mismatch switched on and a fixed seed."""
    text = pathlib.Path(corner_header).read_text()
    if "MC_MM_SWITCH=0" not in text:
        raise SimulationError(f"comparator: {corner_header} has no mismatch switch to turn on")
    path = pathlib.Path(work_dir) / f"header_seed{seed}.spice"
    path.write_text(text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") + f".option seed={seed}\n")
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_025C_1v80", help="design header in build/corners")
    parser.add_argument("--seed", type=int, help="mismatch sample of a design run")
    parser.add_argument("--common-mode", type=float, default=COMMON_MODE)
    args = parser.parse_args()

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="comparator_"))
    else:
        work = ROOT / "build" / "comparator" / (args.corner + (f"_seed{args.seed}" if args.seed else ""))
        work.mkdir(parents=True, exist_ok=True)
        header = ROOT / "build" / "corners" / f"{args.corner}.spice"
        if not header.exists():
            sys.exit(f"comparator: {header} is missing (python3 tools/corner_header.py build/corners)")
        if args.seed:
            header = mismatch_header(header, args.seed, work)
        netlist = design_netlist(work)

    try:
        result = measure(header, netlist, work, args.common_mode)
    except SimulationError as error:
        sys.exit(str(error))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
