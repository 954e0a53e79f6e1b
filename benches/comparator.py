#!/usr/bin/env python3
"""Comparator offset, trim step, trim half step and decision time on transistors, through the input mux."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from dewtap.loops import Comparator  # noqa: E402
from dewtap.measure import read_wave  # noqa: E402

CELLS = ("strongarm", "cmp_mux")
FLOP = "sky130_fd_sc_hd__dfxtp_1"
COMMON_MODE = 1.0

# Bisections: the one at trim zero spans the whole input range, and the others are centred on
# it or on the threshold that a step of STEP_GUESS predicts. Each search run costs about 0.4 CPU s
# whatever its length, so the count of runs sets the deck's CPU. A threshold ends within half its
# last interval: 12 uV at trim zero, 38 uV at the trim's ends (2.4 uV on the step over 31 codes)
# and 5 uV with the half step.
SPAN = 12e-3
STEPS = 10
STEP_GUESS = 0.5e-3
FIT_SPAN = 1.2e-3
FIT_STEPS = 5
HALF_SPAN = 0.15e-3
HALF_STEPS = 5
PATH_SPAN = 1e-3
PATH_STEPS = 8
TRIMMED_SPAN = 0.6e-3
TRIMMED_STEPS = 7
MAX_STEP = "50p"
# The search strobes read only the final level of q. Their thresholds came out identical with a
# 50 ps and a 100 ps limit at tt_025C_1v80, and the longer limit saves a fifth of the run.
SEARCH_MAX_STEP = "100p"

# One strobe per search run: precharge from the operating point, strobe at 0.5 ns, read q at 5.5 ns.
# The decision takes about 2.2 ns at ss for 1 mV, and 5 ns leaves room for the slower regeneration
# of inputs within microvolts of the threshold at the end of a bisection.
STROBE_START = 0.5e-9
STROBE_HIGH = 7.95e-9
READ_AT = 5.5e-9

# Timing: three strobes, the input stepped by 1 mV about its threshold after each of the first two.
# The inputs settle with about 10 ns, and each strobe kicks them by about a millivolt, so a shorter
# period reads a slower decision. Against strobes 112 ns apart with a 50 ps step limit, 40 ns apart
# with 100 ps read 1.580 against 1.531 ns at tt_025C_1v80 and 2.441 against 2.277 ns at
# ss_100C_1v71, where 56 ns read 1.544 and 2.352 ns. The plant waits the longer time.
TIMING_PERIOD = 40e-9
TIMING_STEP = 1e-3
TIMING_FILE = "timing.txt"

# The supply current is given at the logic's shortest decision, 14 word clock cycles apart, from the
# charge of the timing run's strobes and the current between them.
DECISION_PERIOD = 112e-9
QUIET_WINDOW = 4e-9

TRIM_SEARCHES = ("threshold_zero", "threshold_low", "threshold_high", "threshold_half")
SEARCHES = TRIM_SEARCHES + ("threshold_duty", "threshold_swapped", "threshold_trimmed")
RESULT = re.compile(r"^result (\w+) = (\S+)\s*$", re.M)
FAILED = re.compile(r"^\s*(error|.*\bfailed!)|simulation\(s\) aborted|timestep too small", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def design_netlist(work_dir):
    """A netlist file holding the comparator's cells, for runs outside signoff."""
    path = pathlib.Path(work_dir) / "cells.spice"
    path.write_text("".join(f".include {ROOT / 'analog' / cell}.spice\n" for cell in CELLS))
    return path


def flop_lines():
    """The synchroniser flop's subcircuit from the kit's cell library, whose whole parse costs a few
    CPU seconds."""
    path = standard_cells()
    found = re.search(rf"^\.subckt\s+{FLOP}\s.*?^\.ends\b[^\n]*", path.read_text(errors="replace"),
                      re.I | re.M | re.S)
    if not found:
        raise SimulationError(f"comparator: no subcircuit {FLOP} in {path}")
    return [f"* {FLOP} from {path}"] + found.group(0).splitlines()


def standard_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("comparator: PDK_ROOT is not set, so the standard-cell load cannot be found")
    path = pathlib.Path(root, os.environ.get("PDK", "sky130A"), "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not path.exists():
        raise SimulationError(f"comparator: {path} is not in the kit")
    return path


def source_lines(name, value, shift=0.0):
    """A loop output behind the resistance and capacitance of its last filter section."""
    return [f"v{name} {name}_base vss dc {value} pwl(0 {value} 1 {value})",
            f"v{name}_shift {name}_src {name}_base {shift}",
            f"xr_{name} {name}_src {name} vss sky130_fd_pr__res_high_po w=1 l=30",
            f"xc_{name} {name} vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22"]


def search_lines(label, centre, span, steps, positive="dllp", negative="dlln"):
    """Bisection over the differential input at the applied trim; leaves the threshold in label."""
    return [
        f"let lo = {centre} - {span}",
        f"let hi = {centre} + {span}",
        "let n = 0",
        f"while n < {steps}",
        "  let mid = (lo + hi) / 2",
        "  let vp = common + mid / 2",
        "  let vn = common - mid / 2",
        f"  alter v{positive} pwl = [ 0 $&vp 1 $&vp ]",
        f"  alter v{negative} pwl = [ 0 $&vn 1 $&vn ]",
        f"  tran {SEARCH_MAX_STEP} {READ_AT + 0.2e-9:.4g}",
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


def bit_expression(code_vector, k):
    """Bit k of a trim code in two's complement, as an ngspice expression; codes run from -16 to 15."""
    return f"floor(({code_vector} + 32) / {2 ** k}) - 2 * floor(({code_vector} + 32) / {2 ** (k + 1)})"


def trim_lines(code_vector, half_vector=None):
    lines = [f"let bit = {bit_expression(code_vector, k)}\nlet level = bit * vhigh\nalter vtrim{k} dc = $&level"
             for k in range(5)]
    if half_vector is not None:
        lines.append(f"let level = {half_vector} * vhigh\nalter vtrim_half dc = $&level")
    return lines


def timing_lines(threshold, period=TIMING_PERIOD, max_step=MAX_STEP):
    """Three strobes period apart, with the input TIMING_STEP below, above and below the threshold
    at the trim applied, written to TIMING_FILE for decision_delays()."""
    starts = [STROBE_START + period * k for k in range(3)]
    edges = [start + STROBE_HIGH + 2e-9 for start in starts[:2]]
    return [
        f"let vp = common + {threshold} / 2 + {TIMING_STEP / 2}",
        f"let vn = common - {threshold} / 2 - {TIMING_STEP / 2}",
        f"let vp_low = common + {threshold} / 2 - {TIMING_STEP / 2}",
        f"let vn_low = common - {threshold} / 2 + {TIMING_STEP / 2}",
        f"alter vdllp pwl = [ 0 $&vp_low {edges[0]:.4g} $&vp_low {edges[0] + 0.1e-9:.4g} $&vp "
        f"{edges[1]:.4g} $&vp {edges[1] + 0.1e-9:.4g} $&vp_low 1 $&vp_low ]",
        f"alter vdlln pwl = [ 0 $&vn_low {edges[0]:.4g} $&vn_low {edges[0] + 0.1e-9:.4g} $&vn "
        f"{edges[1]:.4g} $&vn {edges[1] + 0.1e-9:.4g} $&vn_low 1 $&vn_low ]",
        f"alter @vclk[pulse] = [ 0 $&vhigh {STROBE_START:.4g} 50p 50p {STROBE_HIGH:.4g} {period:.4g} ]",
        f"tran {max_step} {starts[2] + STROBE_HIGH + 2e-9:.4g}",
        f"wrdata {TIMING_FILE} v(clk) v(q)",
    ]


def control_lines(common_mode, full=True):
    lines = [".control", "set num_threads=1", "set wr_singlescale",
             "let vhigh = @vvdd_cmp[dc]", "let vmid = vhigh / 2", f"let common = {common_mode}",
             "echo result vdd = $&vhigh"]
    names = ["lo", "hi", "n", "mid", "vp", "vn", "bit", "level", "code", "half", "trial", "trial_half", "k",
             "step", "half_step"]
    names += [name + end for name in SEARCHES for end in ("", "_edge")]
    lines += [f"let {name} = 0" for name in names]

    # thresholds at zero, at both ends of the trim and at zero with the half step, zero off
    lines += ["let code = 0", "let half = 0"] + trim_lines("code", "half")
    lines += search_lines("threshold_zero", "0", SPAN, STEPS)
    lines += ["let code = -16"] + trim_lines("code")
    lines += search_lines("threshold_low", f"threshold_zero - {16 * STEP_GUESS}", FIT_SPAN, FIT_STEPS)
    lines += ["let code = 15"] + trim_lines("code")
    lines += search_lines("threshold_high", f"threshold_zero + {15 * STEP_GUESS}", FIT_SPAN, FIT_STEPS)
    lines += ["let step = (threshold_high - threshold_low) / 31"]
    lines += ["let code = 0", "let half = 1"] + trim_lines("code", "half")
    lines += search_lines("threshold_half", "threshold_zero + step / 2", HALF_SPAN, HALF_STEPS)
    lines += ["let half_step = threshold_half - threshold_zero", "let half = 0"] + trim_lines("code", "half")
    if not full:
        return lines + timing_lines("threshold_zero", max_step=SEARCH_MAX_STEP) + [".endc"]

    # the duty pair in both orders at trim zero
    lines += ["let code = 0"] + trim_lines("code")
    lines += ["let vp = common", "alter vdllp pwl = [ 0 $&vp 1 $&vp ]", "alter vdlln pwl = [ 0 $&vp 1 $&vp ]",
              "alter vsel dc = $&vhigh"]
    lines += search_lines("threshold_duty", "threshold_zero", PATH_SPAN, PATH_STEPS, "dccp", "dccn")
    lines += ["alter vswap dc = $&vhigh"]
    lines += search_lines("threshold_swapped", "threshold_zero", PATH_SPAN, PATH_STEPS, "dccn", "dccp")
    lines += ["let vp = common", "alter vdccp pwl = [ 0 $&vp 1 $&vp ]", "alter vdccn pwl = [ 0 $&vp 1 $&vp ]",
              "alter vsel dc = 0", "alter vswap dc = 0"]

    # the logic's search with zero asserted: sign first, then bits 3 to 0 and last the half step,
    # each kept while the decision is 1
    lines += ["let vp = common", "alter vdllp pwl = [ 0 $&vp 1 $&vp ]", "alter vdlln pwl = [ 0 $&vp 1 $&vp ]",
              "alter vzero dc = $&vhigh", "let code = -16", "let half = 0", "let k = 0", "while k < 6",
              "  let trial_half = 0",
              "  if k = 0", "    let trial = 0", "  else", "    let trial = code + 2 ^ (4 - k)", "  end",
              "  if k = 5", "    let trial = code", "    let trial_half = 1", "  end"]
    lines += ["  " + line for line in "\n".join(trim_lines("trial", "trial_half")).split("\n")]
    lines += [f"  tran {SEARCH_MAX_STEP} {READ_AT + 0.2e-9:.4g}", f"  meas tran qv find v(q) at={READ_AT:.4g}",
              "  if qv > vmid", "    let code = trial", "    let half = trial_half", "  end", "  let k = k + 1", "end",
              "echo result trim_code = $&code", "echo result trim_half = $&half", "alter vzero dc = 0"]

    # residual at the code found
    lines += trim_lines("code", "half")
    lines += search_lines("threshold_trimmed", "threshold_zero + code * step + half * half_step", TRIMMED_SPAN,
                          TRIMMED_STEPS)

    # decision time and supply current at the trimmed code
    lines += timing_lines("threshold_trimmed")
    lines += current_lines("cmp") + current_lines("mux")
    lines += [f"echo result {name} = $&{name}" for name in ("current_cmp", "current_mux")]
    return lines + [".endc"]


def current_lines(supply):
    """Supply current of the timing run's first two strobe periods at the logic's decision rate:
    the current between strobes, and each strobe's charge above it once every DECISION_PERIOD."""
    start, stop = STROBE_START, STROBE_START + 2 * TIMING_PERIOD
    return [
        f"meas tran charge_{supply} integ i(vvdd_{supply}) from={start:.4g} to={stop:.4g}",
        f"meas tran quiet_{supply} avg i(vvdd_{supply}) from={stop - QUIET_WINDOW:.4g} to={stop:.4g}",
        f"let current_{supply} = -(quiet_{supply} + (charge_{supply} - quiet_{supply} * {stop - start:.4g}) "
        f"/ {2 * DECISION_PERIOD:.4g})",
    ]


def deck(header, netlist, common_mode=COMMON_MODE, input_shift=0.0, full=True):
    lines = ["* comparator through its input mux", f".include {header}", f".include {netlist}"]
    if not re.search(rf"^\.subckt\s+{FLOP}\b", pathlib.Path(netlist).read_text(errors="replace"), re.I | re.M):
        lines += flop_lines()
    lines += ["",
             "* supplies",
             "vvdd_cmp vdd_cmp 0 {vdd}", "vvdd_mux vdd_mux 0 {vdd}", "vvdd_logic vdd_logic 0 {vdd}",
             "vvss vss 0 0", "",
             "* delay and duty pairs"]
    lines += source_lines("dllp", common_mode, input_shift) + source_lines("dlln", common_mode)
    lines += source_lines("dccp", common_mode) + source_lines("dccn", common_mode)
    lines += ["", "* controls and trim, CMOS levels", "vsel sel vss 0", "vzero zero vss 0", "vswap swap vss 0"]
    lines += [f"vtrim{k} trim{k} vss 0" for k in range(5)] + ["vtrim_half trim_half vss 0"]
    lines += ["", "* strobe behind 50 ohm",
              f"vclk clk_src vss pulse(0 {{vdd}} {STROBE_START:.4g} 50p 50p {STROBE_HIGH:.4g} {TIMING_PERIOD:.4g})",
              "rclk clk_src clk 50", "",
              "xmux dllp dlln dccp dccn sel zero swap inp inn vdd_mux vss cmp_mux",
              "xcmp inp inn clk trim0 trim1 trim2 trim3 trim4 trim_half q vdd_cmp vss strongarm", "",
              "* synchroniser flop of the logic as the load",
              f"xsync vss q vss vss vdd_logic vdd_logic q_sync {FLOP}",
              "cw_q q vss 10f", ""]
    lines += control_lines(common_mode, full) + [".end"]
    return "\n".join(lines) + "\n"


def parse(log, full=True):
    """Results of one run; raises on a failed simulation or a missing or unreadable result."""
    failure = next((line for line in log.splitlines() if FAILED.search(line)), None)
    if failure is not None:
        raise SimulationError(f"comparator: ngspice reported '{failure.strip()[:160]}'")
    values = {}
    for name, text in RESULT.findall(log):
        try:
            values[name] = float(text)
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]):
            raise SimulationError(f"comparator: result {name} = {text!r} is not a number")
    wanted = ["vdd"]
    if full:
        wanted += ["trim_code", "trim_half", "current_cmp", "current_mux"]
    wanted += [name + end for name in (SEARCHES if full else TRIM_SEARCHES) for end in ("", "_edge")]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise SimulationError(f"comparator: the run gave no {', '.join(missing)}")
    return values


def trim_figures(values):
    """Offset at trim zero, code step and half step from the four trim thresholds."""
    for name in TRIM_SEARCHES:
        if values[name + "_edge"] > -1e-6:
            raise SimulationError(f"comparator: {name} ({values[name] * 1e3:.3f} mV) lies at the edge "
                                  "of its search span")

    # q = 1 when v(inp) - v(inn) + offset > 0, so each offset is minus its threshold
    step = (values["threshold_high"] - values["threshold_low"]) / 31
    midscale = values["threshold_low"] + 16 * step - values["threshold_zero"]
    return {
        "offset_mv": -values["threshold_zero"] * 1e3,
        "trim_step_mv": step * 1e3,
        "trim_half_step_mv": (values["threshold_half"] - values["threshold_zero"]) * 1e3,
        "trim_midscale_error_mv": midscale * 1e3,
    }


def crossings(t, v, level, rising):
    """Times where v crosses level in one direction, interpolated between samples."""
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def decision_delays(t, clk, q, vdd):
    """Rise and fall delays from clk to q at half supply, from the three strobes of timing_lines().

    The first strobe must leave q low, the second must raise it and the third lower it, each
    while its strobe is high.
    """
    t, clk, q = (np.asarray(wave, dtype=float) for wave in (t, clk, q))
    if t.size < 2 or not t.size == clk.size == q.size or not np.all(np.isfinite(np.concatenate((t, clk, q)))):
        raise SimulationError("comparator: the timing waves are empty, unequal or not finite")
    level = vdd / 2
    strobes = crossings(t, clk, level, rising=True)
    if strobes.size != 3:
        raise SimulationError(f"comparator: the timing run has {strobes.size} strobes, 3 expected")
    if np.interp(strobes[1], t, q) > level:
        raise SimulationError("comparator: the first timing strobe decided 1 on an input below its threshold")
    delays = []
    for strobe, rising in ((strobes[1], True), (strobes[2], False)):
        edges = [(time, True) for time in crossings(t, q, level, True) if time > strobe]
        edges += [(time, False) for time in crossings(t, q, level, False) if time > strobe]
        edge = min(edges, default=None)
        name = "rising" if rising else "falling"
        if edge is None or edge[1] != rising or edge[0] - strobe >= STROBE_HIGH:
            raise SimulationError(f"comparator: q has no {name} edge inside the strobe at {strobe * 1e9:.2f} ns")
        delays.append(edge[0] - strobe)
    return tuple(delays)


def read_delays(work_dir, vdd):
    path = pathlib.Path(work_dir) / TIMING_FILE
    if not path.exists():
        raise SimulationError(f"comparator: the run wrote no {path}")
    try:
        t, clk = read_wave(path, 1)
        _, q = read_wave(path, 2)
    except ValueError as error:
        raise SimulationError(f"comparator: {error}") from None
    return decision_delays(t, clk, q, vdd)


def figures(values, delays):
    """Offset, step and the other figures from one run's results and its two decision delays."""
    result = trim_figures(values)
    for name in SEARCHES:
        if values[name + "_edge"] > -1e-6:
            raise SimulationError(f"comparator: {name} ({values[name] * 1e3:.3f} mV) lies at the edge "
                                  "of its search span")

    paths = [values[name] for name in ("threshold_zero", "threshold_duty", "threshold_swapped")]
    result.update({
        "duty_offset_mv": -values["threshold_duty"] * 1e3,
        "swapped_offset_mv": -values["threshold_swapped"] * 1e3,
        "path_spread_mv": (max(paths) - min(paths)) * 1e3,
        "trim_code": int(round(values["trim_code"])),
        "trim_half": int(round(values["trim_half"])),
        "residual_mv": -values["threshold_trimmed"] * 1e3,
        "decision_ns": max(delays) * 1e9,
        "rise_delay_ns": delays[0] * 1e9,
        "fall_delay_ns": delays[1] * 1e9,
        "comparator_ua": values["current_cmp"] * 1e6,
        "mux_ua": values["current_mux"] * 1e6,
    })
    return result


def measure(header, netlist, work_dir, common_mode=COMMON_MODE, input_shift=0.0, full=True):
    """Every figure of one run in the header's corner and sample, or with full false those of
    trim_figures() and the decision time. input_shift adds a known voltage to dllp, for tests."""
    for path in (header, netlist):
        if not pathlib.Path(path).is_file():
            raise SimulationError(f"comparator: {path} is missing")
    work = pathlib.Path(work_dir)
    work.mkdir(parents=True, exist_ok=True)
    (work / TIMING_FILE).unlink(missing_ok=True)
    (work / "comparator.sp").write_text(deck(header, netlist, common_mode, input_shift, full))
    run = subprocess.run(["ngspice", "-b", "comparator.sp", "-o", "comparator.log"], cwd=work,
                         capture_output=True, text=True)
    log_path = work / "comparator.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if run.returncode != 0:
        raise SimulationError(f"comparator: ngspice exited with {run.returncode}, see {log_path}")
    values = parse(log, full)
    delays = read_delays(work, values["vdd"])
    if full:
        return figures(values, delays)
    result = trim_figures(values)
    result["decision_ns"] = max(delays) * 1e9
    return result


def characterise(header, netlist, work_dir, common_mode=COMMON_MODE):
    """The comparator as the loop plant sees it: offset at trim zero, the step of one trim code, the
    half step and the decision time at trim zero. The duty paths and the search are left to the
    full run."""
    result = measure(header, netlist, work_dir, common_mode, full=False)

    # The training harness waits the delay in Icarus, whose time step is 1 ps and which refuses a
    # wait that falls between steps.
    return Comparator(offset_v=result["offset_mv"] * 1e-3, trim_step_v=result["trim_step_mv"] * 1e-3,
                      half_step_v=result["trim_half_step_mv"] * 1e-3, delay_ns=round(result["decision_ns"], 3))


def mismatch_header(corner_header, seed, work_dir):
    """A design header with the kit's mismatch switched on and a fixed seed."""
    text = pathlib.Path(corner_header).read_text()
    if "MC_MM_SWITCH=0" not in text:
        raise SimulationError(f"comparator: {corner_header} has no mismatch switch to turn on")
    path = pathlib.Path(work_dir) / f"header_seed{seed}.spice"
    path.write_text(text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") + f".option seed={seed}\n")
    return path


def spread(results):
    """Summary of a mismatch run: offset sigma and the worst of every other figure."""
    offsets = [result["offset_mv"] for result in results]
    mean = sum(offsets) / len(offsets)
    return {
        "samples": len(results),
        "offset_mean_mv": mean,
        "offset_sigma_mv": (sum((x - mean) ** 2 for x in offsets) / (len(offsets) - 1)) ** 0.5,
        "residual_max_mv": max(abs(result["residual_mv"]) for result in results),
        "path_spread_max_mv": max(result["path_spread_mv"] for result in results),
        "trim_step_min_mv": min(result["trim_step_mv"] for result in results),
        "trim_step_max_mv": max(result["trim_step_mv"] for result in results),
        "trim_half_step_min_mv": min(result["trim_half_step_mv"] for result in results),
        "trim_half_step_max_mv": max(result["trim_half_step_mv"] for result in results),
        "decision_max_ns": max(result["decision_ns"] for result in results),
        "comparator_max_ua": max(result["comparator_ua"] for result in results),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_025C_1v80", help="design header in build/corners")
    parser.add_argument("--seed", type=int, help="one mismatch sample of a design run")
    parser.add_argument("--samples", type=int, help="mismatch samples with seeds 1 to N, one run each")
    parser.add_argument("--common-mode", type=float, default=COMMON_MODE)
    args = parser.parse_args()

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if header and netlist:
            work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="comparator_"))
            result = measure(header, netlist, work, args.common_mode)
        else:
            result = design_run(args)
    except SimulationError as error:
        sys.exit(str(error))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def design_run(args):
    """Runs outside signoff, on the headers of tools/corner_header.py."""
    corner_header = ROOT / "build" / "corners" / f"{args.corner}.spice"
    if not corner_header.exists():
        raise SimulationError(f"comparator: {corner_header} is missing (python3 tools/corner_header.py build/corners)")
    if not args.samples:
        work = ROOT / "build" / "comparator" / (args.corner + (f"_seed{args.seed}" if args.seed else ""))
        work.mkdir(parents=True, exist_ok=True)
        header = mismatch_header(corner_header, args.seed, work) if args.seed else corner_header
        return measure(header, design_netlist(work), work, args.common_mode)

    if args.samples < 2:
        raise SimulationError("comparator: a spread needs at least two samples")
    results = []
    for seed in range(1, args.samples + 1):
        work = ROOT / "build" / "comparator" / f"{args.corner}_seed{seed}"
        work.mkdir(parents=True, exist_ok=True)
        results.append(measure(mismatch_header(corner_header, seed, work), design_netlist(work), work,
                               args.common_mode))
        print(f"seed {seed}: " + " ".join(f"{name} {value:.4g}" for name, value in results[-1].items()), flush=True)
    return spread(results)


if __name__ == "__main__":
    main()
