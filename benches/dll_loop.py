"""Delay loop on transistors through dewtap_loops: comparator input, settling and decision signs."""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from dewtap import measure  # noqa: E402
from dewtap.loops import Loop  # noqa: E402
import core_deck  # noqa: E402

# On the extracted line the held code lies near 22 at ss, 30 at ff and 32 at tt, so the loop is read
# at two codes inside that span. Through 4, 32 and 60 alone the held code sat 1.3 to 1.7 codes from
# the transistors' own balance at ss_100C_1v71 and ff_n40C_1v89 on the schematic, and through 4,
# 36, 44 and 60 it sat seven codes off at ss, where the tuning is flat below code 20.
CODES = (4, 22, 32, 60)
BITS = 6
TRIM_BITS = 5

EDGE = 50e-12
MAX_STEP = 50e-12
START_HOLD = 40e-9
PHASE_HOLD = 40e-9
STEP_HOLD = 40e-9
WINDOW = 4e-9
FIT_WINDOW = 2e-9
CHOP_SETTLE = 30e-9
START_FIT = (14e-9, 24e-9, 34e-9)
SETTLED = 0.01

# Each held value is extrapolated from three windows this far apart, ending at the strobe. The
# comparator input decays with 13 to 17 ns, and 40 ns holds read this way agree with 48 ns holds
# within 0.2 mV, where a plain reading at 40 ns is still 2 to 6 mV short.
SETTLE_SPACING = 8e-9
DECAYING = 0.8
STROBE_HIGH = 8e-9
STROBE_LEAD = 2e-9

# reference filter nodes and their mean drop below vdd, half the limiter's 1 V swing
REFERENCE_FILTER = ("limp", "limn", "midp", "midn", "endp", "endn")
REFERENCE_DROP = 0.5

# bias outputs with no consumer in these decks
UNUSED_BIAS = ("ib_mux", "ib_pre", "ib_main", "ib_post", "ib_drv", "ib_dcc")

# Lead-in of a held-code transient, in time constants of the input's start from the operating
# point. The start transient peaks near 8 mV about 10 ns in and decays with about the filter's own
# time constant in either direction of the code, so after the lead-in and a hold it leaves under
# 0.1 mV at tt_025C_1v80, where a hold alone left 0.3 to 0.6 mV.
LEAD_TIME_CONSTANTS = 2

KLU_CARD = ".options klu"

# Plant: the ratio of the multiplier's ports at the AC codes, and two transients of the whole loop
# PIN_DEG either side of the AC phase at which the loop balances. On the extracted line the
# transient loop balanced 0.6 to 1.0 degree short of the ports' AC quadrature at tt, ss and ff.
# Splines through these codes follow the phase of every code within 0.04 code at those corners.
PHASE_CODES = (0, 9, 18, 27, 36, 45, 54, 63)
PHASE_HZ = 500e6
AC_CURRENT = 1e-6
PORT_A = "v(xloops.xmult.gap)-v(xloops.xmult.gan)"
PORT_B = "v(xloops.xmult.gbp)-v(xloops.xmult.gbn)"
LEAST_PORT_GAIN = 0.05
BALANCE_DEG = -89.0
PIN_DEG = 5.0
PIN_SPAN = 4
AC_RESULT = re.compile(r"^plant_ac (\d+) (\S+) (\S+)$")
MARKER = "dll_loop_step_done"

# The input from an operating point, extrapolated as in run_loop, reads within 0.15 mV of an 80 ns
# hold after 40 ns, and after a chop edge within 0.1 mV after 32 ns (tt_025C_1v80, extracted).
PIN_START_HOLD = 40e-9
PIN_PHASE_HOLD = 32e-9

# Near the balance the start peaks 8 to 16 ns in and falls off slowly at first, so three windows
# from 14 ns, as in run_loop, read a decay of 73 ns at ss_100C_1v71 where the input's distance
# from its held value shrinks with 19 ns. The pins read the start from that distance instead.
FILTER_FIT = (24e-9, 34e-9)

# Every operating point comes from direct iteration and gmin stepping, and the kit varactor's cosh
# overflow is reported on the way (see the note on the corrector plates under KLU).
CONTROL_SETUP = ["set num_threads=1", "set wr_singlescale", "option noinit"]

LOOP_PORTS = ("clk500 ck1gp ck1gn refp refn repp repn chop cmp_sel cmp_zero cmp_clk trim0 trim1 trim2 trim3 "
              "trim4 trim_half cmp_q ib_ref ib_mult vdd 0 dewtap_loops")

# the replica between the loops' reference and multiplier, as in dewtap_tx
REPLICA_NETS = {"rinp": "refp", "rinn": "refn", "routp": "repp", "routn": "repn", "vtune": "vtune",
                "ibias": "ib_core", "vdd": "vdd"}


class BenchError(RuntimeError):
    """A simulation failed or left a result that cannot be read."""


def default_top():
    """Level above the leaf cells; the delay core is one of the leaves."""
    return [str(ROOT / "analog/dewtap_loops.spice")]


def code_bits(code, width=BITS):
    if int(code) != code or not 0 <= code < 2 ** width:
        raise ValueError(f"code must be an integer from 0 to {2 ** width - 1}, got {code!r}")
    return [(int(code) >> k) & 1 for k in range(width)]


def trim_bits(trim):
    if int(trim) != trim or not -16 <= trim <= 15:
        raise ValueError(f"trim must be an integer from -16 to 15, got {trim!r}")
    return code_bits(int(trim) & 0x1F, TRIM_BITS)


def pwl_points(levels, times):
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points.append((time, points[-1][1]))
            points.append((time + EDGE, level))
    return points


def pwl(levels, times):
    """PWL text for a CMOS line that takes levels[k] (0, 1 or a parameter name) from times[k] on."""
    def volts(level):
        return "{vdd}" if level == 1 else "0" if level == 0 else "{" + level + "*vdd}"

    return "pwl(" + " ".join(f"{t * 1e9:.4f}n {volts(b)}" for t, b in pwl_points(levels, times)) + ")"


def alter_pwl(source, levels, times):
    """Control line that gives a CMOS line's PWL source the levels (0 or 1) from times on.

    The rail comes from the vector vhigh, which the control block sets from the supply source.
    """
    if any(level not in (0, 1) for level in levels):
        raise ValueError(f"levels must be 0 or 1, got {levels!r}")
    values = " ".join(f"{t:.6g} {'$&vhigh' if b else '0'}" for t, b in pwl_points(levels, times))
    return f"alter {source} pwl = [ {values} ]"


def timeline():
    """Chop edge, end of phase 1, end of a run that reads the last decision, end of the step run."""
    toggle = START_HOLD
    phase_end = toggle + PHASE_HOLD
    return toggle, phase_end, phase_end + STROBE_HIGH, phase_end + STEP_HOLD


def circuit_lines(header, netlist, top, title, code_sources, half_source, chop_source, strobe_source, trim=0,
                  trim_half=0):
    """The loops through dewtap_loops with their bias, clocks and tuning DAC, and the logic's lines
    as CMOS sources behind 50 ohm.

    Every deck of this bench instantiates the same devices in the same order, so a mismatch
    sample draws the same devices in each of its ngspice runs.
    """
    if trim_half not in (0, 1):
        raise ValueError(f"trim_half must be 0 or 1, got {trim_half!r}")
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in top]
    lines += [
        "",
        # Default solver: on the one-chain core every plant and loop deck stopped under KLU at a
        # varactor's gate node, and the failed attempt cost 200 to 570 CPU s a run.
        "* supply and reference current",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 100u",
        "",
        "* bias, unused outputs into diode loads",
        "xbias iref ib_clk ib_mux ib_core ib_pre ib_main ib_post ib_drv ib_dac ib_ref ib_mult",
        "+ ib_dcc vcm vdd 0 bias",
    ]
    for name in UNUSED_BIAS:
        lines.append(f"xload_{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 "
                     "ad=2.32 as=2.32 pd=16.58 ps=16.58")
    lines += [
        "",
        "* 500 MHz bench clock behind 50 ohm",
        "vclk500 clk500_src 0 pulse(0 {vdd} 0 50p 50p 950p 2n)",
        "rclk500 clk500_src clk500 50",
        "",
        # The delay loop's figures do not depend on the duty pair, and a running 1 GHz clock
        # would double the CPU time, so the mux clock buffer is held at static CML levels.
        "* mux clock buffer at static levels",
        "rclk1g ck1g 0 50",
        "xclk ck1g ck1gp ck1gn ib_clk vdd 0 clk_cml",
        "",
        "* tuning DAC, code lines from the logic behind 50 ohm",
    ]
    for k, source in enumerate(code_sources):
        lines.append(f"vcode{k} code{k}_src 0 {source}")
        lines.append(f"rcode{k} code{k}_src code{k} 50")
    lines += [
        f"vhalf half_src 0 {half_source}",
        "rhalf half_src half 50",
        "xdac code0 code1 code2 code3 code4 code5 half vcm vtune ib_dac vdd 0 tune_dac",
        "",
        "* chop, strobe, select, zero and trim",
        f"vchop chop_src 0 {chop_source}",
        "rchop chop_src chop 50",
        f"vstrobe cmp_clk_src 0 {strobe_source}",
        "rstrobe cmp_clk_src cmp_clk 50",
        "rsel cmp_sel 0 50",
        "rzero cmp_zero 0 50",
    ]
    for k, bit in enumerate(trim_bits(trim) + [trim_half]):
        name = f"trim{k}" if k < TRIM_BITS else "trim_half"
        lines += [f"v{name} {name}_src 0 {pwl([bit], [0.0])}", f"r{name} {name}_src {name} 50"]
    lines += [
        "",
        "* loops",
        "xloops " + LOOP_PORTS,
        "",
        "* delay core, the replica in the loop and the line idle",
        *core_deck.with_idle_line("xcore", REPLICA_NETS),
        "",
        # These carry no current in a transient. The AC runs of the plant read the ratio of the
        # multiplier's two ports, which the drive does not change.
        "* AC drive of the replica and port a",
        f"iac_refp 0 refp dc 0 ac {AC_CURRENT:g}",
        f"iac_refn 0 refn dc 0 ac {AC_CURRENT:g} 180",
        "",
        # The reference filter is coupled to its output, and from a static clock it would start
        # half a swing away from its running average, which still left 3.6 mV on the comparator
        # input 50 ns in. The operating point therefore holds the filter at that average.
        "* reference filter at its running average",
    ]
    lines += [f".ic v(xloops.xref.{node})={{vdd-{REFERENCE_DROP}}}" for node in REFERENCE_FILTER]
    return lines + ["", ".control"] + CONTROL_SETUP


def strobes_pwl(rises):
    levels = [0]
    times = [0.0]
    for rise in rises:
        levels += [1, 0]
        times += [rise, rise + STROBE_HIGH]
    return pwl(levels, times)


def deck(header, netlist, top, codes, step_code, trim=0):
    """One ngspice run through every code from its own operating point.

    Each code is held in chop phase 0 with a strobe at the end. The first and last codes are then
    held in phase 1 with another strobe, and the last steps on to step_code, whose own run gives
    the value it settles to. Only the code sources change between the codes, so they are altered
    in place, which costs no reset.
    """
    toggle, phase_end, read_end, step_end = timeline()
    idle = pwl([0], [0.0])
    lines = circuit_lines(header, netlist, top, "delay loop through dewtap_loops", [idle] * BITS, "0",
                          pwl([0, 1], [0.0, toggle]), strobes_pwl([toggle - STROBE_LEAD, phase_end - STROBE_LEAD]),
                          trim=trim)
    for k, code in enumerate(codes):
        last = k == len(codes) - 1
        end = step_end if last else read_end if k == 0 else toggle + STROBE_HIGH
        lines.append("let vhigh = @vdd[dc]")
        for bit, (now, then) in enumerate(zip(code_bits(code), code_bits(step_code if last else code))):
            lines.append(alter_pwl(f"vcode{bit}", [now, then], [0.0, phase_end]))
        lines += [
            f"tran {MAX_STEP * 1e12:.0f}p {end * 1e9:.3f}n 0 {MAX_STEP * 1e12:.0f}p",
            f"wrdata code{code}.txt v(xloops.cmpp)-v(xloops.cmpn) v(cmp_q) v(vdd)",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def failures(log):
    """Lines of an ngspice log that report a failed analysis."""
    # The varactor's cosh overflow is reported while the operating point is found.
    return [line for line in log.splitlines()
            if (line.lower().startswith("error") and "out of range for cosh" not in line)
            or "simulation(s) aborted" in line or "timestep too small" in line.lower()
            or "no such vector" in line.lower()]


def run(work_dir, name, text, codes, stems=None):
    """Runs the deck and returns, for each code, its time and three waveform columns, and the CPU seconds.

    Each code's waves are read from its stem (code{code} unless stems maps it) with .txt. A deck
    that fails on KLU is run once more on the default solver, and the CPU of both runs is counted.
    """
    work_dir = pathlib.Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    stems = stems or {code: f"code{code}" for code in codes}
    attempts = [text, text.replace(KLU_CARD + "\n", "")] if KLU_CARD in text else [text]
    cpu = 0.0
    for attempt in attempts:
        for code in codes:
            (work_dir / f"{stems[code]}.txt").unlink(missing_ok=True)
        (work_dir / f"{name}.sp").write_text(attempt)
        before = os.times()
        result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=work_dir)
        after = os.times()
        cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        log_path = work_dir / f"{name}.log"
        log = log_path.read_text(errors="replace") if log_path.exists() else ""
        missing = [code for code in codes if not (work_dir / f"{stems[code]}.txt").exists()]
        if result.returncode == 0 and not failures(log) and not missing:
            break
        if attempt is not attempts[-1]:
            print(f"dll_loop: {name} failed on KLU, run again on the default solver", flush=True)
            if log_path.exists():
                log_path.rename(work_dir / f"{name}_klu.log")
    else:
        raise BenchError(f"dll_loop: ngspice failed on {name} (exit {result.returncode}), see {log_path}")
    return read_waves(work_dir, stems), cpu


def read_waves(work_dir, stems):
    """Time, comparator input, cmp_q and supply of each stem's .txt, by the stems' keys."""
    waves = {}
    for key, stem in stems.items():
        columns = [measure.read_wave(pathlib.Path(work_dir) / f"{stem}.txt", column) for column in (1, 2, 3)]
        waves[key] = (columns[0][0], columns[0][1], columns[1][1], columns[2][1])
    return waves


def window_mean(t, v, t_end, width=WINDOW):
    """Time average of v over [t_end - width, t_end], from the samples and both end values."""
    t_start = t_end - width
    if width <= 0 or t_start < t[0] or t_end > t[-1]:
        raise BenchError(f"window {t_start * 1e9:.2f} to {t_end * 1e9:.2f} ns lies outside the run")
    inside = (t > t_start) & (t < t_end)
    times = np.concatenate(([t_start], t[inside], [t_end]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_end, t, v)]))
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / width)


def settled_mean(t, v, t_end):
    """Final value of v, extrapolated from three window means that end at t_end.

    The extrapolation assumes y = y_final + A exp(-t/tau). Where the three means do not decay
    like that (the input has already settled, or it rings), the last mean is returned as read.
    """
    y1, y2, y3 = (window_mean(t, v, t_end - k * SETTLE_SPACING) for k in (2, 1, 0))
    first = y2 - y1
    second = y3 - y2
    if first == 0 or not 0 < second / first < DECAYING:
        return y3
    ratio = second / first
    return y3 + second * ratio / (1 - ratio)


def three_point_tau(y1, y2, y3, step):
    """Time constant of y = y_final + A exp(-t/tau) from three samples step apart."""
    first = y1 - y2
    second = y2 - y3
    if first == 0 or first * second <= 0 or abs(second) >= abs(first):
        raise BenchError(f"the comparator input did not settle like a decaying exponential "
                         f"({y1:.6g}, {y2:.6g}, {y3:.6g} V)")
    return step / math.log(first / second)


def equivalent_tau(residual, elapsed):
    """First-order time constant that leaves this share of a step after elapsed seconds.

    A share below SETTLED counts as settled and gives the bound that SETTLED itself would give.
    """
    if abs(residual) < SETTLED:
        return elapsed / math.log(1 / SETTLED)
    if not 0 < residual < 1:
        raise BenchError(f"the comparator input moved by {residual:.3g} of its step, which no "
                         "settling filter does")
    return elapsed / math.log(1 / residual)


def check_codes(codes):
    codes = tuple(int(code) for code in codes)
    if len(codes) < 2 or any(b <= a for a, b in zip(codes, codes[1:])):
        raise ValueError(f"codes must be at least two rising codes, got {codes!r}")
    for code in codes:
        code_bits(code)
    return codes


def run_loop(header, netlist, work_dir, codes=CODES, trim=0, top=None, name="dll_loop"):
    """Comparator input, decisions and settling of the delay loop at each code, on transistors.

    Returns a dict with volts[(code, phase)] (each extrapolated to its settled value),
    decisions[(code, phase)] (phase 1 at the end codes only), path_v, filter_tau, chop_tau and code_tau in seconds, and cpu in seconds. filter_tau is
    the decay of the comparator input toward its first value from the operating point. The other
    two are first-order equivalents: chop_tau leaves
    the share of the chop step seen CHOP_SETTLE after the edge, and code_tau that of the step from
    the last code to the first.
    """
    codes = check_codes(codes)
    toggle, phase_end, _, _ = timeline()
    text = deck(header, netlist, top or default_top(), codes, codes[0], trim=trim)
    waves, cpu = run(work_dir, name, text, codes)

    volts = {}
    decisions = {}
    for code in codes:
        t, vin, q, supply = waves[code]
        ends = ((0, toggle), (1, phase_end)) if code in (codes[0], codes[-1]) else ((0, toggle),)
        for phase, end in ends:
            strobe = end - STROBE_LEAD
            volts[(code, phase)] = settled_mean(t, vin, strobe)
            decisions[(code, phase)] = read_decision(t, q, supply, strobe + STROBE_HIGH - 1e-9)

    # Inner codes are held in phase 0 only. Their phase 1 takes the path offset of the end codes,
    # which the chop does not swap and which moves little with the code.
    path = (volts[(codes[0], 0)] + volts[(codes[0], 1)] + volts[(codes[-1], 0)] + volts[(codes[-1], 1)]) / 4
    for code in codes[1:-1]:
        volts[(code, 1)] = 2 * path - volts[(code, 0)]

    # filter from the start, chop edge and code step, all on the last code's run
    t, vin, _, _ = waves[codes[-1]]
    high, low = codes[-1], codes[0]
    start = [window_mean(t, vin, time, FIT_WINDOW) for time in START_FIT]
    filter_tau = three_point_tau(*start, START_FIT[1] - START_FIT[0])
    after_chop = window_mean(t, vin, toggle + CHOP_SETTLE, FIT_WINDOW)
    chop_step = volts[(high, 0)] - volts[(high, 1)]
    chop_share = (after_chop - volts[(high, 1)]) / chop_step if chop_step else 0.0

    # A chop edge that moves the input by less than SETTLED of the code swing leaves nothing to
    # settle (a chop that does not swap the port), and its share would be read from noise.
    if abs(chop_step) < SETTLED * abs(volts[(high, 0)] - volts[(low, 0)]):
        chop_share = 0.0
    after_step = window_mean(t, vin, phase_end + STEP_HOLD - STROBE_LEAD, FIT_WINDOW)
    step_share = (after_step - volts[(low, 1)]) / (volts[(high, 1)] - volts[(low, 1)])

    # A share beyond the whole step means the end values themselves had not settled in their
    # holds, which only a filter slower than a third of a hold can do. The start then gives the
    # only time constant that can be read.
    if chop_share >= 1 or step_share >= 1:
        if filter_tau < PHASE_HOLD / 3:
            raise BenchError(f"the comparator input moved beyond its step after the chop edge or "
                             f"the code step, with a filter of {filter_tau * 1e9:.1f} ns")
        chop_tau = code_tau = filter_tau
    else:
        chop_tau = equivalent_tau(chop_share, CHOP_SETTLE)
        code_tau = equivalent_tau(step_share, STEP_HOLD - STROBE_LEAD)
    return {"volts": volts, "decisions": decisions, "codes": codes, "cpu": cpu, "path_v": path,
            "filter_tau": filter_tau, "chop_tau": chop_tau, "code_tau": code_tau}


def loop_from(result):
    """Loop curves from a run_loop result, settling with the slower of the chop and code edges."""
    codes = result["codes"]
    volts = result["volts"]
    settle = max(result["filter_tau"], result["chop_tau"], result["code_tau"])
    return Loop(codes=np.array(codes, dtype=float),
                volts=(np.array([volts[(c, 0)] for c in codes]), np.array([volts[(c, 1)] for c in codes])),
                settle_ns=settle * 1e9)


def transistor_loop(header, netlist, work_dir, codes=CODES, trim=0, top=None):
    """The loop's curves read on transistors at each code, each code from its own operating point,
    as a dewtap.loops.Loop and the run it came from."""
    result = run_loop(header, netlist, work_dir, codes=codes, trim=trim, top=top)
    return loop_from(result), result


class StepFailed(BenchError):
    """ngspice reported a failed analysis in a pipe session."""


class Session:
    """One ngspice process in pipe mode, which keeps the deck loaded between analyses."""

    def __init__(self, work_dir, name, text):
        self.work_dir = pathlib.Path(work_dir)
        (self.work_dir / f"{name}.sp").write_text(text)
        self.log_path = self.work_dir / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.before = os.times()
        self.spent = None
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.work_dir, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def run(self, commands):
        """Output lines of the commands, up to the marker echoed after them."""
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {MARKER}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"dll_loop: ngspice ended, see {self.log_path}") from None
        out = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                raise StepFailed(f"dll_loop: ngspice ended (exit {self.process.wait()}), see {self.log_path}")
            self.log.write(text)
            if text.strip() == MARKER:
                break
            out.append(text.rstrip("\n"))
        found = failures("\n".join(out))
        if found:
            raise StepFailed(f"dll_loop: ngspice reported '{found[0].strip()[:160]}', see {self.log_path}")
        return out

    def cpu_seconds(self):
        """CPU seconds of the process so far, or in all once it is closed."""
        if self.spent is not None:
            return self.spent
        try:
            fields = pathlib.Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        except (OSError, IndexError, ValueError):
            return None

    def close(self):
        """Ends the process and returns its CPU seconds.

        The process's own count is read before it quits, because other children of this process,
        such as a training run while the session waits, end in the meantime.
        """
        if self.spent is not None:
            return self.spent
        spent = self.cpu_seconds() if self.process.poll() is None else None
        if self.process.poll() is None:
            try:
                self.process.stdin.write("rusage all\nquit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
        rest, _ = self.process.communicate()
        self.log.write(rest or "")
        self.log.close()
        if spent is None:
            after = os.times()
            spent = (after.children_user - self.before.children_user) + (after.children_system - self.before.children_system)
        self.spent = spent
        return spent


def pin_timeline():
    """Chop edge, end of the second phase, end of a run that reads its decision, end of the step run."""
    toggle = PIN_START_HOLD
    phase_end = toggle + PIN_PHASE_HOLD
    return toggle, phase_end, phase_end + STROBE_HIGH, phase_end + STEP_HOLD


def plant_deck(header, netlist, top, trim=0):
    """The loops' deck for a pipe session: no control block, the strobes of the pin transients."""
    toggle, phase_end, _, _ = pin_timeline()
    idle = pwl([0], [0.0])
    lines = circuit_lines(header, netlist, top, "delay loop plant through dewtap_loops", [idle] * BITS, "0", idle,
                          strobes_pwl([toggle - STROBE_LEAD, phase_end - STROBE_LEAD]), trim=trim)
    return "\n".join(lines[:lines.index(".control")] + [".end"]) + "\n"


def code_alters(levels, times):
    """Control lines that give the code lines the codes levels from times on."""
    return [alter_pwl(f"vcode{bit}", [code_bits(code)[bit] for code in levels], times) for bit in range(BITS)]


def phase_commands(codes):
    """AC runs at PHASE_HZ, one for each code, echoing the ratio of the multiplier's ports."""
    lines = []
    for code in codes:
        lines += ["let vhigh = @vdd[dc]", *code_alters([code], [0.0]),
                  f"ac lin 1 {PHASE_HZ:.6g} {PHASE_HZ:.6g}",
                  f"let port_ratio = ({PORT_B})/({PORT_A})",
                  "let ratio_re = real(port_ratio)",
                  "let ratio_im = imag(port_ratio)",
                  f"echo plant_ac {code} $&ratio_re $&ratio_im",
                  "destroy all"]
    return lines


def pin_commands(pins):
    """The two pin transients: the lower code from phase 0 into phase 1, the upper from phase 1
    into phase 0 and then a step to the lower code, each from its own operating point."""
    low, high = pins
    toggle, phase_end, read_end, step_end = pin_timeline()
    runs = [(low, [low], [0.0], [0, 1], read_end), (high, [high, low], [0.0, phase_end], [1, 0], step_end)]
    lines = []
    for code, levels, times, chop, end in runs:
        lines += ["let vhigh = @vdd[dc]", *code_alters(levels, times), alter_pwl("vchop", chop, [0.0, toggle]),
                  f"tran {MAX_STEP * 1e12:.0f}p {end * 1e9:.3f}n 0 {MAX_STEP * 1e12:.0f}p",
                  f"wrdata plant{code}.txt v(xloops.cmpp)-v(xloops.cmpn) v(cmp_q) v(vdd)",
                  "destroy all"]
    return lines


def read_phases(lines, codes):
    """Phase in radians (unwrapped along the codes) and gain of port b against port a at each code."""
    found = {}
    for text in lines:
        match = AC_RESULT.match(text.strip())
        if not match:
            continue
        code = int(match.group(1))
        if code in found:
            raise BenchError(f"dll_loop: the AC run at code {code} echoed twice")
        try:
            found[code] = complex(float(match.group(2)), float(match.group(3)))
        except ValueError:
            raise BenchError(f"dll_loop: the AC run at code {code} echoed {text.strip()!r}") from None
    missing = [code for code in codes if code not in found]
    if missing:
        raise BenchError(f"dll_loop: no AC result at codes {missing}")
    ratios = np.array([found[code] for code in codes])
    if not np.all(np.isfinite(ratios)):
        raise BenchError("dll_loop: an AC ratio of the multiplier's ports is not finite")
    gain = np.abs(ratios)
    if np.any(gain < LEAST_PORT_GAIN):
        raise BenchError(f"dll_loop: port b reads {gain.min():.3g} of port a at {PHASE_HZ / 1e6:.0f} MHz, "
                         "so the replica's path is open")
    return np.unwrap(np.angle(ratios)), gain


def phase_curve(codes, phase, gain, every=np.arange(2 ** BITS)):
    """Phase and gain at every code, by cubic splines through the AC codes."""
    from scipy.interpolate import CubicSpline

    codes = np.asarray(codes, dtype=float)
    if codes.size < 4 or np.any(np.diff(codes) <= 0) or codes[0] > every[0] or codes[-1] < every[-1]:
        raise ValueError(f"the AC codes {list(codes)} must rise and span {every[0]} to {every[-1]}")
    return {"codes": np.asarray(every, dtype=float), "phase": CubicSpline(codes, phase)(every),
            "gain": CubicSpline(codes, gain)(every)}


def phase_crossing(curve, degrees):
    """Code where the phase falls through degrees, or None outside the codes."""
    phase = np.degrees(curve["phase"])
    if not phase[-1] < degrees < phase[0]:
        return None
    return float(np.interp(-degrees, -phase, curve["codes"]))


def pin_codes(curve):
    """Codes PIN_DEG either side of where the loop is expected to balance, at least PIN_SPAN apart."""
    phase = np.degrees(curve["phase"])
    if np.any(np.diff(phase) >= 0):
        raise BenchError("dll_loop: the replica's phase does not fall steadily with the code, so no balance "
                         "can be bracketed")
    low = int(np.argmin(np.abs(phase - (BALANCE_DEG + PIN_DEG))))
    high = int(np.argmin(np.abs(phase - (BALANCE_DEG - PIN_DEG))))
    top = phase.size - 1
    while high - low < PIN_SPAN and (low > 0 or high < top):
        low = max(low - 1, 0)
        if high - low < PIN_SPAN:
            high = min(high + 1, top)
    return int(curve["codes"][low]), int(curve["codes"][high])


def fitted_signal(curve, pins, signals):
    """Signal g (a sin phi + b cos phi) at every code, through its value at both pins.

    A multiplier of two sines gives the sine of their phase difference from quadrature, scaled by
    the ports' amplitudes, so the AC phase sets the shape and the pins its zero and scale.
    """
    codes = list(curve["codes"])
    rows = [codes.index(code) for code in pins]
    basis = np.stack([curve["gain"] * np.sin(curve["phase"]), curve["gain"] * np.cos(curve["phase"])], axis=1)
    weights = np.linalg.solve(basis[rows], np.asarray(signals, dtype=float))
    return basis @ weights, weights


def fitted_curves(curve, pins, volts, path):
    """Comparator input of each chop phase at every code: the path offset and a signal of
    fitted_signal() through that phase's own pin readings.

    Each phase is fitted on its own, so a chop that swaps nothing, or a wiring that inverts one
    phase twice, stays in the curves that the logic trains on.
    """
    return tuple(path + fitted_signal(curve, pins, [volts[(code, phase)] - path for code in pins])[0]
                 for phase in (0, 1))


def start_tau(t, vin, held):
    """Time constant with which the input nears its held value between the FILTER_FIT windows, or
    None where it does not near it steadily."""
    first, second = (window_mean(t, vin, time, FIT_WINDOW) - held for time in FILTER_FIT)
    if first == 0 or first * second <= 0 or abs(second) >= abs(first):
        return None
    return (FILTER_FIT[1] - FILTER_FIT[0]) / math.log(first / second)


def pin_readings(waves, pins):
    """Held values, decisions and settling of the two pin transients (see pin_commands).

    Returns volts and decisions by (code, phase), path_v, filter_tau, chop_tau and code_tau. The
    chop and code time constants are read as in run_loop and the start's with start_tau, each the
    slower of the runs that give one.
    """
    low, high = pins
    toggle, phase_end, _, _ = pin_timeline()
    first, second = toggle - STROBE_LEAD, phase_end - STROBE_LEAD
    order = {low: ((0, first), (1, second)), high: ((1, first), (0, second))}
    volts = {}
    decisions = {}
    for code in pins:
        t, vin, q, supply = waves[code]
        for phase, strobe in order[code]:
            volts[(code, phase)] = settled_mean(t, vin, strobe)
            decisions[(code, phase)] = read_decision(t, q, supply, strobe + STROBE_HIGH - 1e-9)
    path = sum(volts.values()) / 4

    # A start that does not near its held value steadily (one that rings through it) gives no
    # time constant, and at least one of the two runs must give one.
    starts = []
    chop_share = 0.0
    swing = abs(volts[(high, 0)] - volts[(low, 0)])
    for code in pins:
        t, vin, _, _ = waves[code]
        before, after = order[code][0][0], order[code][1][0]
        tau = start_tau(t, vin, volts[(code, before)])
        if tau is not None:
            starts.append(tau)
        step = volts[(code, before)] - volts[(code, after)]

        # A chop edge that moves the input by less than SETTLED of the code swing leaves nothing to
        # settle (a chop that does not swap the port), and its share would be read from noise.
        if abs(step) >= SETTLED * swing:
            read = window_mean(t, vin, toggle + CHOP_SETTLE, FIT_WINDOW)
            chop_share = max(chop_share, (read - volts[(code, after)]) / step)
    if not starts:
        raise BenchError("the comparator input of neither pin transient neared its held value steadily from "
                         "its operating point")
    filter_tau = max(starts)

    t, vin, _, _ = waves[high]
    read = window_mean(t, vin, phase_end + STEP_HOLD - STROBE_LEAD, FIT_WINDOW)
    step_share = (read - volts[(low, 0)]) / (volts[(high, 0)] - volts[(low, 0)])

    # A share beyond the whole step means the held values had not settled, as in run_loop.
    if chop_share >= 1 or step_share >= 1:
        if filter_tau < PIN_PHASE_HOLD / 3:
            raise BenchError(f"the comparator input moved beyond its step after the chop edge or the code "
                             f"step, with a filter of {filter_tau * 1e9:.1f} ns")
        chop_tau = code_tau = filter_tau
    else:
        chop_tau = equivalent_tau(chop_share, CHOP_SETTLE)
        code_tau = equivalent_tau(step_share, STEP_HOLD - STROBE_LEAD)
    return {"volts": volts, "decisions": decisions, "path_v": path, "filter_tau": filter_tau,
            "chop_tau": chop_tau, "code_tau": code_tau}


def run_plant(header, netlist, work_dir, trim=0, top=None, name="plant", keep=False):
    """The replica's phase from AC runs at PHASE_CODES, then the pin transients, in one ngspice process.

    Returns the pin readings of pin_readings() with codes (the pins), curves (both phases at every
    code, see fitted_curves) and signal (their chopped signal), phase_codes, phase_deg and gain at
    them, expected_code (where the AC phase
    meets BALANCE_DEG) and cpu in seconds. A run that fails on KLU is made once more on the default
    solver, and the CPU of both is counted. With keep the session stays open as session, for
    run_held, and finish() closes it.
    """
    work_dir = pathlib.Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    text = plant_deck(header, netlist, top or default_top(), trim=trim)
    attempts = [text, text.replace(KLU_CARD + "\n", "")] if KLU_CARD in text else [text]
    cpu = 0.0
    for attempt in attempts:
        for path in work_dir.glob("plant*.txt"):
            path.unlink()
        session = Session(work_dir, name, attempt)
        failed = None
        try:
            session.run(CONTROL_SETUP)
            phase, gain = read_phases(session.run(phase_commands(PHASE_CODES)), PHASE_CODES)
            curve = phase_curve(PHASE_CODES, phase, gain)
            pins = pin_codes(curve)
            session.run(pin_commands(pins))
        except StepFailed as error:
            failed = error
        except BaseException:
            session.close()
            raise
        missing = [] if failed else [code for code in pins if not (work_dir / f"plant{code}.txt").exists()]
        if not failed and not missing:
            break
        cpu += session.close()
        if attempt is not attempts[-1]:
            print(f"dll_loop: {name} failed on KLU, run again on the default solver", flush=True)
            session.log_path.rename(work_dir / f"{name}_klu.log")
    else:
        raise failed or BenchError(f"dll_loop: {name} wrote no waves at codes {missing}, see {session.log_path}")

    try:
        result = pin_readings(read_waves(work_dir, {code: f"plant{code}" for code in pins}), pins)
    except BaseException:
        session.close()
        raise
    curves = fitted_curves(curve, pins, result["volts"], result["path_v"])
    result.update({"codes": pins, "curves": curves, "signal": (curves[0] - curves[1]) / 2, "phase_codes": PHASE_CODES,
                   "phase_deg": np.degrees(phase), "gain": gain, "expected_code": phase_crossing(curve, BALANCE_DEG)})
    if keep:
        result.update({"session": session, "cpu": cpu + (session.cpu_seconds() or 0.0), "closed_cpu": cpu})
    else:
        result["cpu"] = cpu + session.close()
    return result


def finish(result):
    """Closes a kept plant session and returns the CPU seconds of the plant's runs in all."""
    session = result.pop("session", None)
    if session is not None:
        result["cpu"] = result.pop("closed_cpu") + session.close()
    return result["cpu"]


def plant_loop(result):
    """Loop of every code from a run_plant result, settling with the slowest of its three edges."""
    settle = max(result["filter_tau"], result["chop_tau"], result["code_tau"])
    curves = result["curves"]
    return Loop(codes=np.arange(curves[0].size, dtype=float), volts=curves, settle_ns=settle * 1e9)


def characterise(header, netlist, work_dir, trim=0, top=None, keep=False):
    """dewtap.loops.Loop of the delay loop at this corner and sample, from the replica's AC phase
    pinned by two short transients of the whole loop, and the run it came from (see run_plant)."""
    result = run_plant(header, netlist, work_dir, trim=trim, top=top, keep=keep)
    try:
        return plant_loop(result), result
    except BaseException:
        finish(result)
        raise


def comparison(plant, transistors, measured):
    """Plant against the transistor curve: each chop phase's balance on both (applied code), the
    chopped balance, and the plant's error at each point the transistor run measured.

    measured maps (code, phase) to the transistor run's held comparator input in volts.
    """
    figures = {}
    for phase in (0, 1):
        on_plant, on_transistors = plant.balance(phase), transistors.balance(phase)
        if on_plant is None or on_transistors is None:
            raise BenchError(f"chop phase {phase} has no balance on the "
                             f"{'plant' if on_plant is None else 'transistor curve'}")
        figures[f"plant_balance_{phase}"] = on_plant
        figures[f"transistor_balance_{phase}"] = on_transistors
        figures[f"balance_error_{phase}"] = on_plant - on_transistors
    on_plant, on_transistors = chopped_balance(plant), chopped_balance(transistors)
    if on_plant is None or on_transistors is None:
        raise BenchError("the chopped signal does not cross zero on both curves")
    figures.update({"plant_balance": on_plant, "transistor_balance": on_transistors,
                    "balance_error": on_plant - on_transistors})
    errors = {key: plant.v(key[0], key[1]) - value for key, value in sorted(measured.items())}
    if not errors:
        raise BenchError("the transistor run measured no point")
    figures["curve_errors_mv"] = {key: error * 1e3 for key, error in errors.items()}
    figures["curve_error_max_mv"] = max(abs(error) for error in errors.values()) * 1e3
    return figures


def measured_points(result):
    """The points that run_loop held on transistors: phase 0 at every code and phase 1 at the ends."""
    codes = result["codes"]
    return {(code, phase): result["volts"][(code, phase)] for code in codes
            for phase in ((0, 1) if code in (codes[0], codes[-1]) else (0,))}


def compare_plant(header, netlist, work_dir, codes=CODES, trim=0, top=None):
    """The plant and the four-code transistor curve at one corner, each in its own run, and their
    comparison (see comparison) with the CPU seconds of both."""
    work_dir = pathlib.Path(work_dir)
    plant, plant_result = characterise(header, netlist, work_dir / "plant", trim=trim, top=top)
    transistors, result = transistor_loop(header, netlist, work_dir / "transistors", codes=codes, trim=trim,
                                          top=top)
    figures = comparison(plant, transistors, measured_points(result))
    figures.update({"pins": plant_result["codes"], "plant_cpu_seconds": plant_result["cpu"],
                    "transistor_cpu_seconds": result["cpu"]})
    return figures


def chopped_balance(loop):
    """Applied code where the chopped signal s = (v0 - v1) / 2 falls through zero."""
    signal = (loop.volts[0] - loop.volts[1]) / 2
    for k in range(signal.size - 1):
        if signal[k] > 0 >= signal[k + 1]:
            fraction = signal[k] / (signal[k] - signal[k + 1])
            return float(loop.codes[k] + fraction * (loop.codes[k + 1] - loop.codes[k]))
    return None


def expected_decision(code, balance, phase):
    """Decision that the control convention asks for: 1 for a higher code in phase 0."""
    low = code < balance
    return int(low) if phase == 0 else int(not low)


def count_wrong(decisions, balance):
    """decisions are (code, phase, q) rows."""
    return sum(1 for code, phase, q in decisions if q != expected_decision(code, balance, phase))


def read_decision(t, q, supply, at):
    if not t[0] <= at <= t[-1]:
        raise BenchError(f"cmp_q is read at {at * 1e9:.1f} ns, outside the run")
    level = float(np.interp(at, t, q))
    rail = float(np.interp(at, t, supply))
    if level > 0.8 * rail:
        return 1
    if level < 0.2 * rail:
        return 0
    raise BenchError(f"cmp_q is {level:.3f} V at {at * 1e9:.1f} ns, neither a 0 nor a 1")


def polarity_errors(result, loop):
    """Wrong decision signs at the codes below and above the balance, in both chop phases.

    The decisions are those that cmp_q took at the end of each phase hold in run_loop, driven from
    chop and cmp_sel through dewtap_loops. Returns the count and the decisions judged.
    """
    balance = chopped_balance(loop)
    if balance is None:
        raise BenchError("the chopped delay-loop signal does not cross zero inside the codes, "
                         "so no code lies on either side of the balance")
    below = [code for code in result["codes"] if code < balance]
    above = [code for code in result["codes"] if code > balance]
    if not below or not above:
        raise BenchError(f"the chopped delay-loop signal crosses zero at code {balance:.2f}, outside the codes "
                         f"{list(result['codes'])} whose decisions were read")
    judged = [(code, phase, result["decisions"][(code, phase)])
              for code in (below[0], above[-1]) for phase in (0, 1)]
    return count_wrong(judged, balance), judged


def expected_held(phase, side):
    """Decision at a held-code point: 1 below the balance in phase 0 and above it in phase 1."""
    return int(side == phase)


def held_runs(points):
    """The held-code points as transients, each a list of (phase, side, (code, half)).

    points maps each chop phase to its (below, above) settings. The points at one setting share
    a transient when their decisions differ, so the chop edge between them moves the input across
    the balance and a point that has not settled reads the wrong sign instead of passing. Every
    other point has a transient of its own. A code step leaves a third of itself after one
    settling time, so no transient steps the code.
    """
    if set(points) != {0, 1}:
        raise ValueError(f"points of both chop phases are needed, got phases {sorted(points)}")
    for phase in (0, 1):
        (code_low, half_low), (code_high, half_high) = points[phase]
        if not code_low + half_low / 2 < code_high + half_high / 2:
            raise ValueError(f"phase {phase} points {points[phase]!r} do not rise")
    runs = []
    for side in (0, 1):
        if points[0][side] == points[1][side]:
            runs.append([(0, side, points[0][side]), (1, side, points[1][side])])
        else:
            runs += [[(0, side, points[0][side])], [(1, side, points[1][side])]]
    return runs


def held_timeline(count, hold, lead=0.0):
    """Start and strobe of each point of a transient that begins lead seconds before its first
    point. The next point is applied as the strobe falls, as the logic applies its next code."""
    starts = [lead + k * (hold + STROBE_HIGH) for k in range(count)]
    return starts, [start + hold for start in starts]


def held_deck(header, netlist, top, runs, hold, trim=0, trim_half=0, lead=0.0):
    """One ngspice run through held_runs(), each transient from its own operating point after a
    lead-in of lead seconds, each point held for hold seconds and then strobed.

    The trim is the same in every transient, so only the sources of the code, half, chop and
    strobe lines are altered between them.
    """
    if not runs or any(not 1 <= len(points) <= 2 for points in runs):
        raise ValueError("each transient holds one or two points")
    for points in runs:
        if len({setting for _, _, setting in points}) != 1:
            raise ValueError(f"the points {points!r} of one transient are not at one setting")
        code, half = points[0][2]
        code_bits(code)
        if half not in (0, 1):
            raise ValueError(f"half must be 0 or 1, got {half!r}")
    idle = pwl([0], [0.0])
    lines = circuit_lines(header, netlist, top, "delay loop at the held code's points", [idle] * BITS, idle,
                          idle, idle, trim=trim, trim_half=trim_half)
    lines += held_commands(runs, hold, lead) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_commands(runs, hold, lead=0.0, folder=None, trim=None):
    """Control lines of the held transients, writing held{index}.txt into folder (or the run's own).

    trim, given as (trim, trim_half), is set on the trim lines first, as a pipe session needs.
    """
    if not runs or any(not 1 <= len(points) <= 2 for points in runs):
        raise ValueError("each transient holds one or two points")
    for points in runs:
        if len({setting for _, _, setting in points}) != 1:
            raise ValueError(f"the points {points!r} of one transient are not at one setting")
        code, half = points[0][2]
        code_bits(code)
        if half not in (0, 1):
            raise ValueError(f"half must be 0 or 1, got {half!r}")
    starts, strobes = held_timeline(2, hold, lead)
    strobe_levels = [0] + [1, 0] * len(strobes)
    strobe_times = [0.0] + [time for strobe in strobes for time in (strobe, strobe + STROBE_HIGH)]
    lines = []
    if trim is not None:
        bits = trim_bits(trim[0]) + [trim[1]]
        names = [f"vtrim{k}" for k in range(TRIM_BITS)] + ["vtrim_half"]
        lines += ["let vhigh = @vdd[dc]"] + [alter_pwl(name, [bit], [0.0]) for name, bit in zip(names, bits)]
    for index, points in enumerate(runs):
        code, half = points[0][2]
        phases = [phase for phase, _, _ in points]
        end = strobes[len(points) - 1] + STROBE_HIGH
        path = f"{folder}/held{index}.txt" if folder else f"held{index}.txt"
        lines.append("let vhigh = @vdd[dc]")
        lines += [alter_pwl(f"vcode{k}", [bit], [0.0]) for k, bit in enumerate(code_bits(code))]
        lines += [
            alter_pwl("vhalf", [half], [0.0]),
            alter_pwl("vchop", [phases[0], phases[-1]], [0.0, starts[1]]),
            alter_pwl("vstrobe", strobe_levels, strobe_times),
            f"tran {MAX_STEP * 1e12:.0f}p {end * 1e9:.3f}n 0 {MAX_STEP * 1e12:.0f}p",
            f"wrdata {path} v(xloops.cmpp)-v(xloops.cmpn) v(cmp_q) v(vdd)",
            "destroy all",
        ]
    return lines


def run_held(header, netlist, work_dir, runs, hold, trim=0, trim_half=0, lead=0.0, top=None, session=None):
    """Decision and comparator input at each point of held_runs(), on transistors.

    With session, the plant's open pipe session (characterise with keep), the points run on the
    plant's own devices, and a session that fails falls back to a run of their own. Returns the
    points' rows as dicts with phase, side, code, half, q, input_v (the mean over the last
    FIT_WINDOW before the strobe) and settled_v (its final value, extrapolated as in
    settled_mean), and the CPU seconds.
    """
    if not hold > FIT_WINDOW:
        raise ValueError(f"a hold of {hold * 1e9:.1f} ns is shorter than the input's read window")
    work_dir = pathlib.Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    stems = {index: f"held{index}" for index in range(len(runs))}
    waves = None
    if session is not None:
        for stem in stems.values():
            (work_dir / f"{stem}.txt").unlink(missing_ok=True)
        before = session.cpu_seconds()
        try:
            session.run(held_commands(runs, hold, lead, folder=work_dir, trim=(trim, trim_half)))
            waves = read_waves(work_dir, stems)
        except (StepFailed, ValueError) as error:
            print(f"dll_loop: the held points failed in the plant's session ({error}), so they run on their own",
                  flush=True)
        cpu = session.cpu_seconds() - before
    if waves is None:
        text = held_deck(header, netlist, top or default_top(), runs, hold, trim=trim, trim_half=trim_half,
                         lead=lead)
        waves, own = run(work_dir, "held", text, list(stems), stems=stems)
        cpu = own if session is None else cpu + own
    rows = []
    for index, points in enumerate(runs):
        rows += held_rows(points, hold, *waves[index], lead=lead)
    return rows, cpu


def held_rows(points, hold, t, vin, q, supply, lead=0.0):
    _, strobes = held_timeline(len(points), hold, lead)
    rows = []
    for (phase, side, (code, half)), strobe in zip(points, strobes):
        rows.append({"phase": phase, "side": side, "code": code, "half": half,
                     "q": read_decision(t, q, supply, strobe + STROBE_HIGH - 1e-9),
                     "input_v": window_mean(t, vin, strobe, FIT_WINDOW), "settled_v": settled_mean(t, vin, strobe)})
    return rows
