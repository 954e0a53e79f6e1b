"""Duty loop on transistors: corrector edge against code, and the comparator input through dewtap_loops."""

import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import dll_loop  # noqa: E402
from dewtap import measure  # noqa: E402
from dewtap.loops import Loop  # noqa: E402

BITS = 5
PERIOD = 1e-9
EDGE = 50e-12

# 45 % bench clock, 450 ps between the half-supply crossings of its 50 ps edges
CLOCK_HIGH = 450e-12

# comparator input, at the ends of the range and on both sides of the 45 % clock's balance
CODES = (16, 31)
MAX_STEP = 20e-12
PHASE0_HOLD = 40e-9
PHASE1_HOLD = 8e-9
STROBE_HIGH = 4e-9
APERTURE = 100e-12
DECISION_AT = 2e-9

# The comparator strobe comes from the logic's 125 MHz clock, whose edges sit 0.4 ns (a kit
# flop's clock to output) after an edge of the phase-aligned bench clocks.
STROBE_PHASE = 0.4e-9

# corrector sweep, the steps at both ends and across the middle
SWEEP_CODES = (0, 1, 15, 16, 30, 31)
SWEEP_STOP = 3.2e-9
SWEEP_READ = 1.3e-9
SWEEP_STEP = 5e-12

UNUSED_BIAS = ("ib_line", "ib_pre", "ib_main", "ib_post", "ib_drv")

LOOP_PORTS = ("clk500 ck1gp ck1gn vtune chop cmp_sel cmp_zero cmp_clk trim0 trim1 trim2 trim3 trim4 trim_half "
              "cmp_q ib_rep ib_ref ib_mult vdd 0 dewtap_loops")

SETTLE_NS = 21.0


class BenchError(RuntimeError):
    """A simulation failed or left a result that cannot be read."""


def default_top():
    return [str(ROOT / "analog/replica.spice"), str(ROOT / "analog/dewtap_loops.spice")]


def code_bits(code):
    return dll_loop.code_bits(code, BITS)


def static_line(name, level):
    return f"r{name} {name} {'vdd' if level else '0'} 50"


def clock_lines():
    high = CLOCK_HIGH - EDGE
    return ["* 1 GHz bench clock behind 50 ohm, 45 % duty",
            f"vclk1g clk1g_src 0 pulse(0 {{vdd}} 0 50p 50p {high * 1e12:.1f}p {PERIOD * 1e12:.0f}p)",
            "rclk1g clk1g_src clk1g 50"]


def bias_lines(unused=UNUSED_BIAS):
    lines = ["* supply, reference current and bias",
             "vdd vdd 0 {vdd}",
             "iref vdd iref 100u",
             "xbias iref ib_clk ib_mux ib_line ib_rep ib_pre ib_main ib_post ib_drv ib_dac ib_ref ib_mult",
             "+ ib_dcc vcm vdd 0 bias"]
    for name in unused:
        lines.append(f"xload_{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 "
                     "ad=2.32 as=2.32 pd=16.58 ps=16.58")
    return lines


def dac_lines(dll_code, dll_half):
    """Tuning DAC at the delay loop's held code, its lines static behind 50 ohm."""
    lines = ["* tuning DAC at the delay loop's held code"]
    for k, bit in enumerate(dll_loop.code_bits(dll_code)):
        lines.append(static_line(f"dll{k}", bit))
    lines.append(static_line("dll_half", dll_half))
    lines.append("xdac dll0 dll1 dll2 dll3 dll4 dll5 dll_half vcm vtune ib_dac vdd 0 tune_dac")
    return lines


def clock_path_lines(data=("vdd", "0")):
    """Corrector, CML clock buffer and the CML mux that the clock drives in the lane."""
    return ["* corrector, CML clock buffer and the mux it clocks",
            "xdcc clk1g dcc0 dcc1 dcc2 dcc3 dcc4 dcc_half vtune ib_dcc ck1g vdd 0 dcc",
            "cw_ck1g ck1g 0 10f",
            "xclk ck1g ck1gp ck1gn ib_clk vdd 0 clk_cml",
            f"rmux_d0 mux_d0 {data[0]} 50",
            f"rmux_d1 mux_d1 {data[1]} 50",
            "xmux2 mux_d0 mux_d1 ck1gp ck1gn serp sern ib_mux vdd 0 cml_mux2",
            "cw_serp serp 0 30f",
            "cw_sern sern 0 30f"]


def pwl(levels, times):
    return dll_loop.pwl(levels, times)


def control_lines():
    """Operating point by source stepping, because the kit varactor's model overflows cosh."""
    return [".control", "set num_threads=1", "set wr_singlescale", "option noinit",
            "option noopiter", "option gminsteps=0"]


def run(work_dir, name, text, outputs):
    work_dir = pathlib.Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (work_dir / output).unlink(missing_ok=True)
    (work_dir / f"{name}.sp").write_text(text)
    before = os.times()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=work_dir)
    log_path = work_dir / f"{name}.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""

    # Where source stepping finds no operating point (the corrector's varactor units at ff), the
    # deck runs once more on gmin stepping.
    lower = log.lower()
    if result.returncode != 0 and ("source stepping failed" in lower or "solution failed" in lower):
        fallback = [line for line in text.splitlines()
                    if line.strip() not in ("option noopiter", "option gminsteps=0")]
        (work_dir / f"{name}.sp").write_text("\n".join(fallback) + "\n")
        result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=work_dir)
        log = log_path.read_text(errors="replace") if log_path.exists() else ""
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    # The varactor's cosh overflow is reported while source stepping finds the operating point.
    failed = [line for line in log.splitlines()
              if line.lower().startswith("error") and "out of range for cosh" not in line]
    missing = [output for output in outputs if not (work_dir / output).exists()]
    if result.returncode != 0 or failed or missing:
        raise BenchError(f"duty_loop: ngspice failed on {name} (exit {result.returncode}), see {log_path}")
    return cpu


# corrector sweep

def sweep_deck(header, netlist, dll_code, dll_half, codes=SWEEP_CODES):
    """Each code from its own operating point, with the lane's loads on the clock buffer.

    The corrector settles over tens of ns after a code change, so the codes are not stepped
    inside one run.
    """
    lines = ["* duty corrector edge against code", f".include {header}", f".include {netlist}", ""]
    lines.append(".param code=0")
    for k in range(BITS):
        lines.append(f".param bit{k}={{floor(code/{2 ** k})-2*floor(code/{2 ** (k + 1)})}}")
    lines += [""] + bias_lines(UNUSED_BIAS + ("ib_rep", "ib_ref", "ib_mult")) + [""]
    lines += clock_lines() + [""]
    lines += dac_lines(dll_code, dll_half) + [""]
    lines.append("* corrector code lines from the logic behind 50 ohm")
    for k in range(BITS):
        lines.append(f"vdcc{k} dcc{k}_src 0 {{bit{k}*vdd}}")
        lines.append(f"rdcc{k} dcc{k}_src dcc{k} 50")
    lines.append(static_line("dcc_half", 0))
    lines += [""] + clock_path_lines() + [""]
    lines += ["* duty sense as the clock buffer's second load",
              "xsense ck1gp ck1gn sense_p sense_n vdd 0 duty_sense", ""]
    lines += control_lines()
    for code in codes:
        lines += [f"alterparam code = {code}", "reset",
                  f"tran {SWEEP_STEP * 1e12:.0f}p {SWEEP_STOP * 1e9:.3f}n 0 {SWEEP_STEP * 1e12:.0f}p",
                  f"wrdata sweep{code}.txt v(ck1g) v(vdd) v(ck1gp) v(ck1gn)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(t, v, level):
    """Rising and falling times where v crosses level, linearly interpolated."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def high_time(t, v, level, start, stop):
    """High time of the last full pulse that rises inside [start, stop)."""
    rises, falls = crossings(t, v, level)
    chosen = rises[(rises >= start) & (rises < stop)]
    if chosen.size == 0:
        raise BenchError(f"no rising edge between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    later = falls[falls > chosen[-1]]
    if later.size == 0:
        raise BenchError(f"the pulse that rises at {chosen[-1] * 1e9:.3f} ns never falls")
    return float(later[0] - chosen[-1])


def steps(codes, highs):
    """Steps between the measured neighbouring codes, in the order of the codes."""
    pairs = [(a, b) for a, b in zip(codes, codes[1:]) if b == a + 1]
    if not pairs:
        raise ValueError("the sweep holds no two neighbouring codes")
    index = {code: k for k, code in enumerate(codes)}
    return [(a, highs[index[b]] - highs[index[a]]) for a, b in pairs]


def corrector_sweep(header, netlist, work_dir, dll_code, dll_half, codes=SWEEP_CODES):
    """High time of the corrected clock at each code, and the steps and range it gives."""
    codes = tuple(int(code) for code in codes)
    for code in codes:
        code_bits(code)
    cpu = run(work_dir, "sweep", sweep_deck(header, netlist, dll_code, dll_half, codes),
              [f"sweep{code}.txt" for code in codes])
    highs = []
    means = {}
    levels = []
    for code in codes:
        path = pathlib.Path(work_dir) / f"sweep{code}.txt"
        t, clock = measure.read_wave(path, 1)
        _, supply = measure.read_wave(path, 2)
        _, clock_p = measure.read_wave(path, 3)
        _, clock_n = measure.read_wave(path, 4)
        level = float(np.median(supply)) / 2
        levels.append(level)
        # the second period, after the operating point's first edges
        highs.append(high_time(t, clock, level, SWEEP_READ, SWEEP_READ + PERIOD))
        means[code] = (period_mean(t, clock_p, SWEEP_STOP - PERIOD), period_mean(t, clock_n, SWEEP_STOP - PERIOD))
    step_list = steps(codes, highs)
    if 0 not in codes or 31 not in codes:
        raise ValueError("the sweep must hold codes 0 and 31 for the range")
    return {"codes": codes, "high": highs, "steps": step_list,
            "step_max": max(step for _, step in step_list),
            "step_min": min(step for _, step in step_list),
            "range": highs[codes.index(31)] - highs[codes.index(0)], "clock_means": means,
            "vdd": 2 * levels[0], "cpu": cpu}


def period_mean(t, v, start, period=PERIOD):
    if start < t[0] or start + period > t[-1]:
        raise BenchError(f"one period from {start * 1e9:.2f} ns lies outside the run")
    return dll_loop.window_mean(t, v, start + period, period)


# comparator input through dewtap_loops

# Sense node lifts toward vdd, from the resistor string 6, 20 and 230 kohm of one sense side.
# The pull-up current runs through both series resistors, so each node sits that share of the
# way from the clock output's mean up to vdd.
SENSE_LIFT = {"mid": 6.0 / 256.0, "out": 26.0 / 256.0}


def sense_operating_point(sweep, code):
    """Sense capacitor voltages that start the run at the running mean of the nearest swept code.

    The sense settles with a 21 ns pole, so starting near its final value saves most of the hold.
    outp follows ckn and outn follows ckp.
    """
    nearest = min(sweep["codes"], key=lambda c: abs(c - code))
    mean_p, mean_n = sweep["clock_means"][nearest]
    vdd = sweep["vdd"]
    return {"midp": mean_n + SENSE_LIFT["mid"] * (vdd - mean_n),
            "midn": mean_p + SENSE_LIFT["mid"] * (vdd - mean_p),
            "outp": mean_n + SENSE_LIFT["out"] * (vdd - mean_n),
            "outn": mean_p + SENSE_LIFT["out"] * (vdd - mean_p)}


def loop_deck(header, netlist, top, dll_code, dll_half, codes, sense_ic):
    """Each code from its own operating point: phase 0, a strobe, chop, phase 1, a strobe."""
    lines = ["* duty loop through dewtap_loops", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in top]
    lines += ["", ".param code=16"]
    for k in range(BITS):
        lines.append(f".param bit{k}={{floor(code/{2 ** k})-2*floor(code/{2 ** (k + 1)})}}")
    lines += [""] + bias_lines() + [""] + clock_lines() + [""]
    lines += dac_lines(dll_code, dll_half) + [""]
    lines.append("* corrector code lines from the logic behind 50 ohm")
    for k in range(BITS):
        lines.append(f"vdcc{k} dcc{k}_src 0 {{bit{k}*vdd}}")
        lines.append(f"rdcc{k} dcc{k}_src dcc{k} 50")
    lines.append(static_line("dcc_half", 0))
    lines += [""] + clock_path_lines() + [""]
    strobe0 = STROBE_PHASE + round(PHASE0_HOLD / 8e-9) * 8e-9
    toggle = strobe0 + STROBE_HIGH + 1e-9
    strobe1 = STROBE_PHASE + round((toggle + PHASE1_HOLD) / 8e-9) * 8e-9
    stop = strobe1 + DECISION_AT + 0.5e-9
    strobe_levels = [0, 1, 0, 1, 0]
    strobe_times = [0.0, strobe0, strobe0 + STROBE_HIGH, strobe1, strobe1 + STROBE_HIGH]
    lines += [
        "* delay loop reference held static, the duty loop selected",
        "rclk500 clk500 0 50",
        f"vchop chop_src 0 {pwl([0, 1], [0.0, toggle])}",
        "rchop chop_src chop 50",
        f"vstrobe cmp_clk_src 0 {pwl(strobe_levels, strobe_times)}",
        "rstrobe cmp_clk_src cmp_clk 50",
        "rsel cmp_sel vdd 50",
        "rzero cmp_zero 0 50",
    ]
    lines += [static_line(f"trim{k}", 0) for k in range(5)] + [static_line("trim_half", 0)]
    lines += ["", "* loops", "xloops " + LOOP_PORTS, ""]
    lines += ["* sense capacitors near their running mean"]
    nodes = {"midp": "xloops.xsense.midp", "midn": "xloops.xsense.midn", "outp": "xloops.dccp",
             "outn": "xloops.dccn"}
    lines += [f".ic v({path})={{{node}_ic}}" for node, path in nodes.items()]
    lines += [""] + control_lines()
    for code in codes:
        for node in ("midp", "midn", "outp", "outn"):
            lines.append(f"alterparam {node}_ic = {sense_ic[code][node]:.5f}")
        lines += [f"alterparam code = {code}", "reset",
                  f"tran {MAX_STEP * 1e12:.0f}p {stop * 1e9:.3f}n 0 {MAX_STEP * 1e12:.0f}p",
                  f"wrdata loop{code}.txt v(xloops.cmpp)-v(xloops.cmpn) v(cmp_q) v(vdd)",
                  "destroy all"]
    lines += [".endc", ".end"]
    text = "\n".join(lines) + "\n"
    params = "".join(f".param {node}_ic=1\n" for node in ("midp", "midn", "outp", "outn"))
    return text.replace(".param code=16\n", ".param code=16\n" + params), (strobe0, strobe1)


def mean_before(t, v, at, width=APERTURE):
    if at - width < t[0] or at > t[-1]:
        raise BenchError(f"the strobe at {at * 1e9:.2f} ns lies outside the run")
    return dll_loop.window_mean(t, v, at, width)


def characterise(header, netlist, work_dir, dll_code, dll_half, sweep=None, codes=CODES, top=None):
    """dewtap.loops.Loop of the duty loop at this corner and sample, and the runs it came from.

    vtune comes from the tune_dac at the delay loop's held code (dll_code, dll_half), because the
    corrector's step is set by copies of the stage's tuned capacitance. The comparator input is
    read just before each strobe, so the sense ripple at the strobe's phase is part of it.
    """
    work_dir = pathlib.Path(work_dir)
    codes = dll_loop.check_codes(codes)
    for code in codes:
        code_bits(code)
    if sweep is None:
        sweep = corrector_sweep(header, netlist, work_dir / "sweep", dll_code, dll_half)
    sense_ic = {code: sense_operating_point(sweep, code) for code in codes}
    text, (strobe0, strobe1) = loop_deck(header, netlist, top or default_top(), dll_code, dll_half,
                                         codes, sense_ic)
    cpu = run(work_dir, "duty_loop", text, [f"loop{code}.txt" for code in codes])

    volts = {}
    decisions = {}
    for code in codes:
        path = work_dir / f"loop{code}.txt"
        t, vin = measure.read_wave(path, 1)
        _, q = measure.read_wave(path, 2)
        _, supply = measure.read_wave(path, 3)
        for phase, strobe in ((0, strobe0), (1, strobe1)):
            volts[(code, phase)] = mean_before(t, vin, strobe)
            decisions[(code, phase)] = dll_loop.read_decision(t, q, supply, strobe + DECISION_AT)
    loop = Loop(codes=np.array(codes, dtype=float),
                volts=(np.array([volts[(c, 0)] for c in codes]), np.array([volts[(c, 1)] for c in codes])),
                settle_ns=SETTLE_NS)
    path_v = sum(volts.values()) / len(volts)
    return loop, {"codes": codes, "volts": volts, "decisions": decisions, "path_v": path_v,
                  "sweep": sweep, "cpu": cpu + sweep["cpu"]}


def polarity_errors(result, loop):
    """Wrong decision signs at the codes on both sides of the balance, in both chop phases."""
    balance = dll_loop.chopped_balance(loop)
    if balance is None:
        raise BenchError("the chopped duty-loop signal does not cross zero inside the codes, "
                         "so no code lies on either side of the balance")
    judged = [(code, phase, result["decisions"][(code, phase)])
              for code in result["codes"] for phase in (0, 1)]
    return dll_loop.count_wrong(judged, balance), judged
