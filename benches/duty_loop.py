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
# offset bank of the corrector's held edge, reset to the middle of its 21 to 28 units
BANK_BITS = 3
BANK_RESET = 4
PERIOD = 1e-9
EDGE = 50e-12

# 45 % bench clock, 450 ps between the half-supply crossings of its 50 ps edges
CLOCK_HIGH = 450e-12

# comparator input, at the ends of the range and on both sides of the 45 % clock's balance
CODES = (16, 31)
MAX_STEP = 20e-12
STROBE_AT = 3e-9
STROBE_HIGH = 2.5e-9
APERTURE = 100e-12
DECISION_AT = 2e-9

# The comparator strobe comes from the logic's 125 MHz clock, whose edges sit 0.4 ns (a kit
# flop's clock to output) after an edge of the phase-aligned bench clocks.
STROBE_PHASE = 0.4e-9

# corrector sweep, the steps at both ends and across the middle
SWEEP_CODES = (0, 1, 15, 16, 30, 31)
SWEEP_STOP = 2.8e-9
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


def bias_lines():
    return ["* supply, reference current and bias",
            "vdd vdd 0 {vdd}",
            "iref vdd iref 100u",
            "xbias iref ib_clk ib_mux ib_line ib_rep ib_pre ib_main ib_post ib_drv ib_dac ib_ref ib_mult",
            "+ ib_dcc vcm vdd 0 bias"]


def load_lines(unused=UNUSED_BIAS):
    """Diode loads on the unused bias outputs.

    Every deck places these after the blocks it shares with the other duty decks, because a
    mismatch sample draws its devices in netlist order, and the same order gives the corrector,
    the clock buffer and the mux the same draw in the sweep, the loop and the pad runs.
    """
    lines = ["* unused bias outputs"]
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


def clock_path_lines(data=("vdd", "0"), bank=BANK_RESET):
    """Corrector, CML clock buffer and the CML mux that the clock drives in the lane."""
    return ["* corrector, CML clock buffer and the mux it clocks",
            *[static_line(f"dcc_bank{k}", bank >> k & 1) for k in range(BANK_BITS)],
            "xdcc clk1g dcc0 dcc1 dcc2 dcc3 dcc4 dcc_half dcc_bank0 dcc_bank1 dcc_bank2 vtune ib_dcc ck1g "
            "vdd 0 dcc",
            "cw_ck1g ck1g 0 10f",
            "xclk ck1g ck1gp ck1gn ib_clk vdd 0 clk_cml",
            "* The corrector's output latch starts high, as the bench clock's low level leaves it, so",
            "* every run begins from the same state.",
            ".ic v(xdcc.cko_low)=0 v(xdcc.cko_high)={vdd}",
            f"rmux_d0 mux_d0 {data[0]} 50",
            f"rmux_d1 mux_d1 {data[1]} 50",
            "xmux2 mux_d0 mux_d1 ck1gp ck1gn serp sern ib_mux vdd 0 cml_mux2",
            "cw_serp serp 0 30f",
            "cw_sern sern 0 30f"]


def pwl(levels, times):
    return dll_loop.pwl(levels, times)


def control_lines():
    """Control block start. A reset drops the operating-point options again, so a deck that resets
    before each code finds its operating points by direct iteration and gmin stepping."""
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
    # The varactor's cosh overflow is reported while the operating point is found.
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
    lines += [""] + bias_lines() + [""]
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
    lines += load_lines(UNUSED_BIAS + ("ib_rep", "ib_ref", "ib_mult")) + [""]
    # Both sense sides start at the buffer's mid level, so the sense loads the two clock outputs
    # alike and settled_clock has only a small pull to take out.
    levels = []
    for node in (0, 1):
        from_mean, from_vdd = sense_dc(1.0, 0.0)[node], sense_dc(0.0, 1.0)[node]
        levels.append(f"{{{from_mean + from_vdd:.5f}*vdd-{from_mean * CLOCK_DROP:.5f}}}")
    lines += ["* sense capacitors at the clock buffer's mid level",
              f".ic v(xsense.midp)={levels[0]} v(xsense.midn)={levels[0]}",
              f".ic v(sense_p)={levels[1]} v(sense_n)={levels[1]}", ""]
    lines += control_lines()
    for code in codes:
        lines += [f"alterparam code = {code}", "reset",
                  f"tran {SWEEP_STEP * 1e12:.0f}p {SWEEP_STOP * 1e9:.3f}n 0 {SWEEP_STEP * 1e12:.0f}p",
                  f"wrdata sweep{code}.txt v(ck1g) v(vdd) v(ck1gp) v(ck1gn) v(xsense.midp) v(xsense.midn) "
                  "v(sense_p) v(sense_n)",
                  "destroy all"]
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
    """High time of the corrected clock at each code, the steps and range it gives, and the clock."""
    codes = tuple(int(code) for code in codes)
    for code in codes:
        code_bits(code)
    cpu = run(work_dir, "sweep", sweep_deck(header, netlist, dll_code, dll_half, codes),
              [f"sweep{code}.txt" for code in codes])
    highs = []
    clocks = {}
    levels = []
    for code in codes:
        path = pathlib.Path(work_dir) / f"sweep{code}.txt"
        t, clock = measure.read_wave(path, 1)
        columns = [measure.read_wave(path, column)[1] for column in range(2, 9)]
        supply, clock_p, clock_n, mid_p, mid_n, out_p, out_n = columns
        level = float(np.median(supply)) / 2
        levels.append(level)
        # the second period, after the operating point's first edges
        highs.append(high_time(t, clock, level, SWEEP_READ, SWEEP_READ + PERIOD))
        clocks[code] = settled_clock(t, clock_p, clock_n, mid_p, mid_n, 2 * level)
        clocks[code]["scale"] = sense_scale(t, ((clock_n, mid_p, out_p), (clock_p, mid_n, out_n)))
        # sense nodes of the sweep at its start and at the settled period's start, for sense_start
        clocks[code]["sweep_sense"] = {
            name: (float(wave[0]), float(np.interp(SWEEP_STOP - PERIOD, t, wave)))
            for name, wave in (("midp", mid_p), ("midn", mid_n), ("outp", out_p), ("outn", out_n))}
    step_list = steps(codes, highs)
    if 0 not in codes or 31 not in codes:
        raise ValueError("the sweep must hold codes 0 and 31 for the range")
    return {"codes": codes, "high": highs, "steps": step_list,
            "step_max": max(step for _, step in step_list),
            "step_min": min(step for _, step in step_list),
            "range": highs[codes.index(31)] - highs[codes.index(0)], "clocks": clocks,
            "vdd": 2 * levels[0], "cpu": cpu}


# sense start

# Sense elements as drawn, per side: first section, second section and the pull-up. The out node
# also carries the select's input and the wire across to it.
SENSE_R1 = 6e3
SENSE_C1 = 2.005e-12
SENSE_R2 = 20e3
SENSE_C2 = 0.69e-12
SENSE_RUP = 230e3

# The clock buffer's load resistor against the first sense resistor. A sense that has not
# settled pulls the clock output by this share of its first node's error.
CLOCK_PULL = 375.0 / 6e3

START_STEP = 1e-12

# mid level of the clock buffer's outputs below vdd, the tail current through the shared load
# and half the side load
CLOCK_DROP = 0.8


def settled_clock(t, clock_p, clock_n, mid_p, mid_n, vdd):
    """One period of each clock output as a settled sense would leave it, from phase 0.

    The sweep starts the sense from the operating point, so its first nodes lie far from the
    clock's mean and their current shifts the clock outputs. Each output is moved back by
    CLOCK_PULL of the difference between its sense node's settled value and its mean over the
    period.
    """
    start = SWEEP_STOP - PERIOD
    grid = start + np.arange(0.0, PERIOD, START_STEP)
    waves = []
    for clock, mid in ((clock_p, mid_n), (clock_n, mid_p)):
        measured = dll_loop.window_mean(t, clock, SWEEP_STOP, PERIOD)
        mid_mean = dll_loop.window_mean(t, mid, SWEEP_STOP, PERIOD)
        shift = 0.0
        for _ in range(4):
            shift = CLOCK_PULL / (1 + CLOCK_PULL) * (sense_dc(measured + shift, vdd)[0] - mid_mean)
        waves.append(np.interp(grid, t, clock) + shift)
    return {"p": waves[0], "n": waves[1], "step": START_STEP, "vdd": vdd}


def sense_scale(t, sides):
    """Time scale of the sense against its drawn elements, fitted to the sweep's own record.

    Each side's first node obeys dm/dt = (u - m) / (R1 C1) - (m - o) / (R2 C1). Its change over
    each sample interval is fitted to the drawn right-hand side times one factor, whose inverse
    scales every time constant of the sense at this corner.
    """
    rates, drives = [], []
    for clock, mid, out in sides:
        change = np.diff(mid)
        drive = ((clock - mid) / SENSE_R1 - (mid - out) / SENSE_R2) / SENSE_C1
        rates.append(change)
        drives.append((drive[1:] + drive[:-1]) / 2 * np.diff(t))
    rates, drives = np.concatenate(rates), np.concatenate(drives)
    factor = float(np.dot(drives, rates) / np.dot(drives, drives))
    if not 0.5 < factor < 2:
        raise BenchError(f"the sense's first nodes moved {factor:.3g} times as fast as its drawn "
                         "elements give, which no corner does")
    return 1 / factor


def sense_dc(mean, vdd):
    """First and output node of one sense side held at the clock's mean."""
    g1, g2, gup = 1 / SENSE_R1, 1 / SENSE_R2, 1 / SENSE_RUP
    # nodal equations: g1 (mean - m) = g2 (m - o), g2 (m - o) = gup (o - vdd)
    matrix = np.array([[g1 + g2, -g2], [-g2, g2 + gup]])
    return tuple(np.linalg.solve(matrix, np.array([g1 * mean, gup * vdd])))


def sense_matrices(scale=1.0, source_r=0.0):
    """State matrix and input vectors of one sense side, x = (first node, output node)."""
    c1, c2 = SENSE_C1 * scale, SENSE_C2 * scale
    g1, g2, gup = 1 / (SENSE_R1 + source_r), 1 / SENSE_R2, 1 / SENSE_RUP
    a = np.array([[-(g1 + g2) / c1, g2 / c1], [g2 / c2, -(g2 + gup) / c2]])
    return a, np.array([g1 / c1, 0.0]), np.array([0.0, gup / c2])


def trapezoid(a, step):
    identity = np.eye(2)
    left = np.linalg.inv(identity - a * step / 2)
    return left @ (identity + a * step / 2), left * step


def sense_periodic(wave, step, vdd, scale=1.0):
    """First and output node of one sense side at phase 0 of a periodic clock output.

    The sense is linear, so its periodic state follows from one period of the drive: x(T) = M
    x(0) + g, solved for x(T) = x(0) with trapezoidal steps. scale multiplies every time
    constant.
    """
    a, b, c = sense_matrices(scale)
    forward, source_gain = trapezoid(a, step)
    drive = np.append(wave, wave[0])
    state = np.zeros(2)
    monodromy = np.eye(2)
    for k in range(wave.size):
        state = forward @ state + source_gain @ (b * (drive[k] + drive[k + 1]) / 2 + c * vdd)
        monodromy = forward @ monodromy
    return np.linalg.solve(np.eye(2) - monodromy, state)


def sense_start_at(starts, code):
    """Sense start at any applied code, along the line through the two characterised codes.

    The sense's settled state follows the clock's mean, which follows the high time and so the
    code, and an error of a few mV in the start only moves the clock outputs by CLOCK_PULL of it.
    """
    low, high = sorted(starts)[0], sorted(starts)[-1]
    share = (code - low) / (high - low)
    return {node: starts[low][node] + share * (starts[high][node] - starts[low][node])
            for node in SENSE_NODES}


def sense_start(clock):
    """Sense capacitor voltages at t = 0 that reach the settled state when the clock is periodic.

    Every run starts the corrector from its operating point, whose first clock edges come late,
    so the start is not the periodic state at phase 0. The sweep recorded the sense through that
    same start. The linear sense carries any difference of start values through the first
    periods by its own decay alone, so the start is the sweep's own start plus the settled state's
    lead over the sweep, taken back through that decay. The clock output's load resistor joins
    the first sense resistor for that difference, because a sense error also pulls the clock.
    outp follows ckn, and outn follows ckp.
    """
    lead = SWEEP_STOP - PERIOD
    a, _, _ = sense_matrices(clock["scale"], source_r=CLOCK_PULL * SENSE_R1)
    forward, _ = trapezoid(a, clock["step"])
    decay = np.linalg.matrix_power(forward, int(round(lead / clock["step"])))
    start = {}
    for side, wave in (("p", clock["n"]), ("n", clock["p"])):
        settled = sense_periodic(wave, clock["step"], clock["vdd"], clock["scale"])
        recorded = clock["sweep_sense"]
        begin = np.array([recorded["mid" + side][0], recorded["out" + side][0]])
        reached = np.array([recorded["mid" + side][1], recorded["out" + side][1]])
        start["mid" + side], start["out" + side] = begin + np.linalg.solve(decay, settled - reached)
    return start


# comparator input through dewtap_loops

SENSE_NODES = {"midp": "xloops.xsense.midp", "midn": "xloops.xsense.midn", "outp": "xloops.dccp",
               "outn": "xloops.dccn"}


def loop_deck(header, netlist, top, dll_code, dll_half, runs, sense_ic):
    """Each code and chop phase from its own operating point, then one strobe.

    A chop edge charge-shares the sense outputs with the select's nodes, and the sense takes tens
    of ns to recover, so each phase starts with chop already at its level.
    """
    lines = ["* duty loop through dewtap_loops", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in top]
    lines += ["", ".param code=16", ".param chop=0"]
    lines += [f".param {node}_ic=1" for node in SENSE_NODES]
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
    strobe = STROBE_PHASE + STROBE_AT
    stop = strobe + DECISION_AT + 0.2e-9
    lines += [
        "* delay loop reference held static, the duty loop selected",
        "rclk500 clk500 0 50",
        "vchop chop_src 0 {chop*vdd}",
        "rchop chop_src chop 50",
        f"vstrobe cmp_clk_src 0 {pwl([0, 1, 0], [0.0, strobe, strobe + STROBE_HIGH])}",
        "rstrobe cmp_clk_src cmp_clk 50",
        "rsel cmp_sel vdd 50",
        "rzero cmp_zero 0 50",
    ]
    lines += [static_line(f"trim{k}", 0) for k in range(5)] + [static_line("trim_half", 0)]
    lines += ["", "* loops", "xloops " + LOOP_PORTS, ""]
    lines += load_lines() + [""]
    lines += ["* sense capacitors at their settled values"]
    lines += [f".ic v({path})={{{node}_ic}}" for node, path in SENSE_NODES.items()]
    lines += [""] + control_lines()
    for code, phase in runs:
        for node in SENSE_NODES:
            lines.append(f"alterparam {node}_ic = {sense_ic[code][node]:.6f}")
        lines += [f"alterparam code = {code}", f"alterparam chop = {phase}", "reset",
                  f"tran {MAX_STEP * 1e12:.0f}p {stop * 1e9:.3f}n 0 {MAX_STEP * 1e12:.0f}p",
                  f"wrdata loop{code}_{phase}.txt v(xloops.cmpp)-v(xloops.cmpn) v(cmp_q) v(vdd)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", strobe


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
    missing = [code for code in codes if code not in sweep["clocks"]]
    if missing:
        raise ValueError(f"the sweep holds no clock for codes {missing}")
    sense_ic = {code: sense_start(sweep["clocks"][code]) for code in codes}
    runs = [(code, phase) for code in codes for phase in (0, 1)]
    text, strobe = loop_deck(header, netlist, top or default_top(), dll_code, dll_half, runs, sense_ic)
    cpu = run(work_dir, "duty_loop", text, [f"loop{code}_{phase}.txt" for code, phase in runs])

    volts = {}
    decisions = {}
    drift = {}
    for code, phase in runs:
        path = work_dir / f"loop{code}_{phase}.txt"
        t, vin = measure.read_wave(path, 1)
        _, q = measure.read_wave(path, 2)
        _, supply = measure.read_wave(path, 3)
        decisions[(code, phase)] = dll_loop.read_decision(t, q, supply, strobe + DECISION_AT)
        volts[(code, phase)] = mean_before(t, vin, strobe)
        # movement of the one-period mean over the last period before the strobe
        drift[(code, phase)] = (mean_before(t, vin, strobe, PERIOD)
                                - mean_before(t, vin, strobe - PERIOD, PERIOD)) / PERIOD
    loop = Loop(codes=np.array(codes, dtype=float),
                volts=(np.array([volts[(c, 0)] for c in codes]), np.array([volts[(c, 1)] for c in codes])),
                settle_ns=SETTLE_NS)
    path_v = sum(volts.values()) / len(volts)
    return loop, {"codes": codes, "volts": volts, "decisions": decisions, "path_v": path_v,
                  "drift": drift, "sense_start": sense_ic, "sweep": sweep, "cpu": cpu + sweep["cpu"]}


def polarity_errors(result, loop):
    """Wrong decision signs at the codes on both sides of the balance, in both chop phases."""
    balance = dll_loop.chopped_balance(loop)
    if balance is None:
        raise BenchError("the chopped duty-loop signal does not cross zero inside the codes, "
                         "so no code lies on either side of the balance")
    judged = [(code, phase, result["decisions"][(code, phase)])
              for code in result["codes"] for phase in (0, 1)]
    return dll_loop.count_wrong(judged, balance), judged
