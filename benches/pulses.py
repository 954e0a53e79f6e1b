"""Tap steps, pad impedances and clock-path jitter on transistors, for the lane model."""

import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dewtap import model  # noqa: E402

UI = model.UI
TAPS = ("pre", "main", "post")
LINE_TAPS = {"pre": "t0", "main": "t2", "post": "t4"}
SEGMENT_BITS = {"pre": 3, "main": 6, "post": 4}

# pre-driver sizes as instantiated in dewtap_tx
PREDRIVER_UNITS = {"pre": 8, "main": 32, "post": 16}

# CML selector output levels, vdd and vdd - 0.4 V
LINE_LOW_DROP = 0.4

# Mid-level of a pre-driver output, 0.35 V below vdd, where a segment that carries no tap is
# held so that it still draws its share of the 16 mA into both pads.
BALANCE_DROP = 0.35

TERMINATION_OHM = 100.0
EDGE = 50e-12
T_RISE = 1.0e-9
T_FALL = 5.0e-9
T_STOP = 8.6e-9
SETTLE = 3.0e-9
TAPS_MAX_STEP = 10e-12

AC_SWEEP = "dec 20 1e6 1e11"
NOISE_SWEEP = "dec 10 1e7 3e10"
CLOCK_PERIOD = 1e-9
CLOCK_DUTY = 0.45
CLOCK_STOP = 8.5e-9
CLOCK_CYCLES_MEASURED = 5
CLOCK_MAX_STEP = 2e-12
CROSSING_STEPS = (100e-3, 10e-3, 1e-3, 100e-6, 10e-6, 1e-6)
BALANCE_LIMIT = 1e-3           # differential clock output at the noise operating point
SETTLED_PS = 0.2               # change of the duty residual from one cycle to the next

# Kit nfet diode that stands in for the consumer of a bias output the bench does not use
SPARE_LOAD = "sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58"

# The kit varactor's model overflows cosh in direct and gmin-stepped operating-point
# iterations, so every deck finds its operating point by source stepping.
OP_OPTIONS = ["option noinit", "option noopiter", "option gminsteps=0"]

# KLU for transients only, because it breaks .noise
TRANSIENT_OPTIONS = ["option klu"]

# Under KLU the duty corrector's switched-off plates, which see only junction leakage at DC, can
# leave a singular matrix. A 1 Tohm shunt on every node (1 pS, a junction's default gmin) gives
# them a DC level. It moves the tuning line's operating point by about 0.1 mV, so it is only
# tried once KLU has failed without it.
SHUNT_OPTIONS = ["option rshunt=1e12"]


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Codes:
    """Analog codes the lane holds, with their half steps."""

    units: tuple               # pre, main, post
    dll_code: int
    dll_half: int
    dcc_code: int
    dcc_half: int
    trim: int = 0
    trim_half: int = 0
    dcc_bank: int = 4


@dataclass(frozen=True)
class Blocks:
    taps: tuple
    far_pads: model.Impedance
    tap_delay_ps: dict
    tap_swing_mv: dict


@dataclass(frozen=True)
class Clock:
    duty_mismatch: float       # UI of lane 0 (even bits) minus UI of lane 1 at the CML mux, s
    rj: float                  # rms, s
    noise_v: float
    slew: float


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(text, name):
    """Port names of .subckt name, in order, from a netlist's text."""
    for line in logical_lines(text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise BenchError(f"no subcircuit {name} in the netlist")


def instance(text, name, block, nets, spare=None, parameters=""):
    """One instance line by port name; ports not in nets go to spare(port) or are an error."""
    ports = subckt_ports(text, block)
    lines = []
    connected = []
    for port in ports:
        if port in nets:
            connected.append(nets[port])
        elif spare is not None and spare(port) is not None:
            net, load = spare(port)
            connected.append(net)
            lines += load
        else:
            raise BenchError(f"{block} has a port {port} that the bench does not know")
    unused = set(nets) - set(ports)
    if unused:
        raise BenchError(f"{block} has no port {', '.join(sorted(unused))}")
    return [f"{name} {' '.join(connected)} {block} {parameters}".rstrip()] + lines


def bias_spare(prefix):
    """Unused bias outputs: each ib_ output into its own diode, other outputs left open."""
    def spare(port):
        net = f"{prefix}_{port}"
        if port.startswith("ib_"):
            return net, [f"x{net}_load {net} {net} 0 0 {SPARE_LOAD}"]
        return net, []
    return spare


def bits(name, width, value):
    return [(f"{name}{k}", (value >> k) & 1) for k in range(width)]


def static_pins(pins):
    return [f"r{pin} {pin} {'vdd' if value else '0'} 1k" for pin, value in pins]


def netlist_text(netlist, includes):
    text = pathlib.Path(netlist).read_text(errors="replace")
    for path in includes:
        text += "\n" + pathlib.Path(path).read_text(errors="replace")
    return text


def line_includes(netlist):
    """The delay line is a level above the leaf cells until it is drawn as one block."""
    text = pathlib.Path(netlist).read_text(errors="replace")
    if re.search(r"^\.subckt\s+delay_line\s", text, re.MULTILINE | re.IGNORECASE):
        return []
    return [str(ROOT / "analog/delay_line.spice")]


def dac_lines(text, codes):
    pins = bits("dll", 6, codes.dll_code) + [("dll_half", codes.dll_half)]
    nets = {f"code{k}": f"dll{k}" for k in range(6)}
    nets.update({"half": "dll_half", "vcm": "vcm", "vtune": "vtune", "ibias": "ib_dac",
                 "vdd": "vdd", "vss": "0"})
    if "half" not in subckt_ports(text, "tune_dac"):
        del nets["half"]
        pins = pins[:-1]
    return static_pins(pins) + instance(text, "xdac", "tune_dac", nets)


def bias_lines(text, name, nets):
    ports = {"vdd": "vdd", "vss": "0"}
    ports.update(nets)
    return [f"i{name} vdd {nets['iref']} 100u"] + instance(text, f"x{name}", "bias", ports,
                                                          spare=bias_spare(name))


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e12:.1f}p {v}" for t, v in points) + ")"


def line_source():
    """One long bit into the line, at the CML selector's levels behind 50 ohm."""
    low, high = f"{{vdd-{LINE_LOW_DROP}}}", "{vdd}"
    rise = [(0, low), (T_RISE - EDGE / 2, low), (T_RISE + EDGE / 2, high),
            (T_FALL - EDGE / 2, high), (T_FALL + EDGE / 2, low)]
    fall = [(t, high if v == low else low) for t, v in rise]
    return [f"vlinep linep_source 0 {pwl(rise)}", f"vlinen linen_source 0 {pwl(fall)}",
            "rlinep linep_source inp 50", "rlinen linen_source inn 50",
            "cw_inp inp 0 10f", "cw_inn inn 0 10f"]


def taps_deck(header, netlist, codes, units, analysis):
    includes = line_includes(netlist)
    text = netlist_text(netlist, includes)
    lines = ["* dewtap tap steps: line, pre-drivers, driver and pads into 100 ohm",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    lines += ["", "vdd vdd 0 {vdd}", ""]

    # bias, one block for each driver
    lines += ["* bias, the main block also feeds line, pre-drivers and DAC"]
    lines += bias_lines(text, "bias_main", {"iref": "iref_main", "ib_line": "ib_line",
                                            "ib_pre": "ib_pre", "ib_main": "ib_main",
                                            "ib_post": "ib_post", "ib_drv": "ib_drv_main",
                                            "ib_dac": "ib_dac", "vcm": "vcm"})
    for tap in ("pre", "post"):
        lines += bias_lines(text, f"bias_{tap}", {"iref": f"iref_{tap}",
                                                  "ib_drv": f"ib_drv_{tap}"})

    lines += ["", "* tuning DAC at the held code"] + dac_lines(text, codes)
    lines += ["", "* line input"] + line_source()
    lines += ["", "* line and pre-drivers"]
    lines += instance(text, "xline", "delay_line",
                      {"inp": "inp", "inn": "inn", "t0p": "t0p", "t0n": "t0n", "t2p": "t2p",
                       "t2n": "t2n", "t4p": "t4p", "t4n": "t4n", "vtune": "vtune",
                       "ibias": "ib_line", "vdd": "vdd", "vss": "0"})
    for tap in TAPS:
        line_tap = LINE_TAPS[tap]
        lines += instance(text, f"xpredrv_{tap}", "predrv",
                          {"inp": f"{line_tap}p", "inn": f"{line_tap}n", "outp": f"{tap}p",
                           "outn": f"{tap}n", "ibias": f"ib_{tap}", "vdd": "vdd", "vss": "0"},
                          parameters=f"units={PREDRIVER_UNITS[tap]}")

    lines += ["", "* segments that carry no tap, held balanced",
              f"vbalance balance_source 0 {{vdd-{BALANCE_DROP}}}",
              "rbalance balance_source balance 50"]

    # One driver for each tap, every one with the preset's 32 units, so the pads sit where the
    # lane's do and each output moves with its own segment alone.
    for tap in TAPS:
        nets = {"vdd": "vdd", "vss": "0", "outp": f"outp_{tap}", "outn": f"outn_{tap}",
                "iunit": f"ib_drv_{tap}"}
        for segment in TAPS:
            nets[f"{segment}p"] = f"{segment}p" if segment == tap else "balance"
            nets[f"{segment}n"] = f"{segment}n" if segment == tap else "balance"
        pins = []
        for segment in TAPS:
            for pin, value in bits(segment, SEGMENT_BITS[segment], units[segment]):
                nets[pin] = f"{tap}_{pin}"
                pins.append((f"{tap}_{pin}", value))
        lines += ["", f"* driver for the {tap} tap"] + static_pins(pins)
        lines += instance(text, f"xdriver_{tap}", "driver", nets)
        for side in ("p", "n"):
            lines += instance(text, f"xpad_{tap}_{side}", "pad_esd",
                              {"pad": f"out{side}_{tap}", "vdd": "vdd", "vss": "0"})
        lines += [f"rterm_{tap} outp_{tap} outn_{tap} {TERMINATION_OHM:g}",
                  f"iprobe_{tap} outn_{tap} outp_{tap} dc 0 ac 1"]

    lines += ["", "* far-end pads, biased from the main driver's pads"]
    for side in ("p", "n"):
        lines += instance(text, f"xpad_far_{side}", "pad_esd",
                          {"pad": f"far{side}", "vdd": "vdd", "vss": "0"})
        lines.append(f"rfar{side} out{side}_main far{side} 1g")
    lines.append("iprobe_far farn farp dc 0 ac 1")

    differences = " ".join(f"v(outp_{tap})-v(outn_{tap})" for tap in TAPS)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", *OP_OPTIONS]
    if analysis == "ac":
        lines.append(f"ac {AC_SWEEP}")
        for name in (*TAPS, "far"):
            node = "far" if name == "far" else "out"
            suffix = "" if name == "far" else f"_{name}"
            lines += [f"let z_{name} = v({node}p{suffix})-v({node}n{suffix})",
                      f"wrdata ac_{name}.txt real(z_{name}) imag(z_{name})"]
    elif analysis == "tran":
        outputs = " ".join(f"v(out{side}_{tap})" for tap in TAPS for side in "pn")
        lines += [*TRANSIENT_OPTIONS, f"save {outputs}",
                  f"tran 1p {T_STOP * 1e9:.3f}n 0 {TAPS_MAX_STEP * 1e12:g}p",
                  f"wrdata taps.txt {differences}"]
    else:
        raise ValueError(f"taps deck: no analysis {analysis!r}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_deck(header, netlist, codes, transient):
    """The clock path into the CML mux: a transient into the line, or .noise at the crossing.

    The corrector only passes edges and the mux's latches sit at their metastable point in a
    DC sweep, so the noise deck drives the CML clock buffer directly and reads its own output,
    loaded by the mux. Its noise and slew give the RJ, which leaves out the corrector and the
    mux selector.
    """
    includes = line_includes(netlist)
    text = netlist_text(netlist, includes)
    high = CLOCK_DUTY * CLOCK_PERIOD - EDGE
    title = "duty residual at the mux" if transient else "noise at the mux crossing"
    lines = [f"* dewtap clock path, {title}", f".include {header}", f".include {netlist}"]
    if transient:
        lines += [f".include {path}" for path in includes]
    lines += ["", "vdd vdd 0 {vdd}", ""]
    nets = {"iref": "iref", "ib_clk": "ib_clk", "ib_mux": "ib_mux", "ib_line": "ib_line",
            "ib_dac": "ib_dac", "vcm": "vcm"}
    if "ib_dcc" in subckt_ports(text, "bias"):
        nets["ib_dcc"] = "ib_dcc"
    lines += bias_lines(text, "bias", nets)
    lines += ["", "* tuning DAC at the held code"] + dac_lines(text, codes)

    lines += ["", "* bench clock, 45 % high, behind 50 ohm",
              f"vclk clk_source 0 dc 0 ac 1 pulse(0 {{vdd}} 0 {EDGE * 1e12:.0f}p "
              f"{EDGE * 1e12:.0f}p {high * 1e12:.1f}p {CLOCK_PERIOD * 1e12:.1f}p)",
              f"rclk clk_source {'clk1g' if transient else 'ck1g'} 50"]

    pins = bits("dcc", 5, codes.dcc_code) + [("dcc_half", codes.dcc_half)]
    nets = {"ck": "clk1g", "cko": "ck1g", "vdd": "vdd", "vss": "0", "half": "dcc_half",
            "vtune": "vtune", "ibias": "ib_dcc"}
    nets.update({f"code{k}": f"dcc{k}" for k in range(5)})
    ports = subckt_ports(text, "dcc")
    if "bank0" in ports:
        pins += bits("dcc_bank", 3, codes.dcc_bank)
        nets.update({f"bank{k}": f"dcc_bank{k}" for k in range(3)})
    for optional in ("half", "vtune", "ibias"):
        if optional not in ports:
            del nets[optional]
    if "half" not in ports:
        pins = pins[:-1]
    if transient:
        lines += ["", "* duty corrector at the held code"] + static_pins(pins)
        lines += instance(text, "xdcc", "dcc", nets)
    lines += ["cw_ck1g ck1g 0 10f"]
    lines += instance(text, "xclk", "clk_cml", {"ck": "ck1g", "ckp": "ck1gp", "ckn": "ck1gn",
                                                "ibias": "ib_clk", "vdd": "vdd", "vss": "0"})

    # A one on lane 0 and a zero on lane 1 make the mux output a 1 GHz square wave whose high
    # and low times are the even and odd UI.
    lines += ["", "* CML mux with fixed lanes", "rlane0 lane0 vdd 1k", "rlane1 lane1 0 1k"]
    lines += instance(text, "xmux2", "cml_mux2",
                      {"d0": "lane0", "d1": "lane1", "ckp": "ck1gp", "ckn": "ck1gn",
                       "outp": "serp", "outn": "sern", "ibias": "ib_mux", "vdd": "vdd",
                       "vss": "0"})
    lines += ["cw_serp serp 0 10f", "cw_sern sern 0 10f"]
    if transient:
        lines += instance(text, "xline", "delay_line",
                          {"inp": "serp", "inn": "sern", "t0p": "t0p", "t0n": "t0n",
                           "t2p": "t2p", "t2n": "t2n", "t4p": "t4p", "t4n": "t4n",
                           "vtune": "vtune", "ibias": "ib_line", "vdd": "vdd", "vss": "0"})

    lines += ["", ".control", "set num_threads=1", *OP_OPTIONS]
    if transient:
        first = CLOCK_STOP - (CLOCK_CYCLES_MEASURED + 0.5) * CLOCK_PERIOD
        # This deck stays on the default solver and the 2 ps step. The extrapolated duty
        # residual moves by 0.4 to 5.2 ps on KLU with the shunt, and by 0.9 to 3.9 ps with a
        # longer step.
        lines += ["save v(serp) v(sern) v(ck1gp) v(ck1gn)",
                  f"tran 1p {CLOCK_STOP * 1e9:.3f}n 0 {CLOCK_MAX_STEP * 1e12:g}p",
                  "let mux = v(serp)-v(sern)",
                  "let clock = v(ck1gp)-v(ck1gn)", "let clock_slope = deriv(clock)"]
        for k in range(1, CLOCK_CYCLES_MEASURED + 1):
            lines += [f"meas tran rise{k} when mux=0 rise={k} from={first * 1e9:.3f}n",
                      f"meas tran fall{k} when mux=0 fall={k} from={first * 1e9:.3f}n",
                      f"meas tran slew{k} find clock_slope when clock=0 rise={k} "
                      f"from={first * 1e9:.3f}n"]
        for k in range(1, CLOCK_CYCLES_MEASURED + 1):
            lines += [f"echo \"edge {name}{k} = $&{name}{k}\"" for name in ("rise", "fall", "slew")]
    else:
        # The buffer's gain at the crossing is so high that a 1 mV sweep leaves its output
        # off balance, so the crossing is found again on finer sweeps down to 1 uV and checked.
        # Every DC point costs a source-stepped operating point of the clock path (about 0.1 s),
        # so each sweep has 21 points across two steps of the one before.
        lines += ["option sparse", "let supply = @vdd[dc]",
                  f"dc vclk 0 $&supply {CROSSING_STEPS[0] * 1e3:g}m",
                  "meas dc crossing when v(ck1gp)=v(ck1gn) cross=1"]
        for wide, fine in zip(CROSSING_STEPS, CROSSING_STEPS[1:]):
            lines += [f"let low = crossing - {wide * 1e6:g}u",
                      f"let high = crossing + {wide * 1e6:g}u",
                      f"dc vclk $&low $&high {fine * 1e6:g}u",
                      "meas dc crossing when v(ck1gp)=v(ck1gn) cross=1"]
        lines += ["echo \"edge crossing = $&crossing\"",
                  "alter vclk dc = $&crossing", "op",
                  "let balance = v(ck1gp)-v(ck1gn)",
                  "echo \"edge balance = $&balance\"",
                  f"noise v(ck1gp,ck1gn) vclk {NOISE_SWEEP}",
                  "echo \"edge noise = $&onoise_total\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def failures(text, fallback=False):
    """Error and failed-measure lines of an ngspice log.

    Under gmin stepping the varactor's cosh overflow is printed from operating-point iterations
    that the stepping then leaves, so those lines count only after the stepping has completed.
    """
    lines = text.splitlines()
    settled = 0
    if fallback:
        done = [k for k, line in enumerate(lines) if "gmin stepping completed" in line.lower()]
        settled = done[-1] if done else len(lines)
    failed = []
    for k, line in enumerate(lines):
        lower = line.lower()
        if lower.startswith("error") and not (k < settled and "out of range for cosh" in lower):
            failed.append(line)
        elif "meas" in lower and "failed" in lower:
            failed.append(line)
    return failed


def operating_point_failed(text):
    lower = text.lower()
    return "source stepping failed" in lower or "solution failed" in lower


def without(deck, options):
    return "\n".join(line for line in deck.splitlines() if line.strip() not in options) + "\n"


def with_shunt(deck):
    lines = []
    for line in deck.splitlines():
        lines.append(line)
        if line.strip() in TRANSIENT_OPTIONS:
            lines += SHUNT_OPTIONS
    return "\n".join(lines) + "\n"


def ngspice(work, name, deck):
    """Run a deck; where source stepping finds no operating point, run it again on gmin stepping.

    Where KLU then stops at the first time point, the deck runs again on KLU with the node shunt,
    and after that on the default solver.
    """
    work = pathlib.Path(work)
    path = work / f"{name}.sp"
    log = work / f"{name}.log"
    stepping = ("option noopiter", "option gminsteps=0")
    attempts = [(deck, False), (without(deck, stepping), True)]
    if any(line.strip() in TRANSIENT_OPTIONS for line in deck.splitlines()):
        shunted = with_shunt(deck)
        plain = without(deck, TRANSIENT_OPTIONS)
        attempts += [(shunted, False), (without(shunted, stepping), True),
                     (plain, False), (without(plain, stepping), True)]
    for attempt, (text_in, fallback) in enumerate(attempts):
        path.write_text(text_in)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True,
                                text=True)
        text = result.stdout + result.stderr
        log.write_text(text)
        failed = failures(text, fallback=fallback)
        if result.returncode == 0 and not failed:
            break
        later = attempts[attempt + 1:]
        if not later:
            break
        if operating_point_failed(text) and later[0][1]:
            continue
        if "timestep too small" in text.lower() and len(later) >= 2:
            continue
        break
    return result.returncode, text, failed, log


def run_ngspice(work, name, deck):
    code, text, failed, log = ngspice(work, name, deck)
    if code != 0 or failed:
        raise BenchError(f"{name}: ngspice failed (exit {code}"
                         f"{', ' + failed[0].strip() if failed else ''}), see {log}")
    return text


def read_columns(path, count):
    """Rows of a wr_singlescale wrdata file: time or frequency, then count values."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if data.shape[1] != count + 1 or data.shape[0] < 4 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {count + 1} finite columns")
    return data


def echoed(log, names):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^edge (\w+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    result = {}
    for name in names:
        try:
            result[name] = float(values[name])
        except (KeyError, ValueError):
            raise BenchError(f"clock bench: no value for {name}") from None
        if not np.isfinite(result[name]):
            raise BenchError(f"clock bench: {name} is not finite")
    return result


def measure_blocks(work, header, netlist, codes, units):
    """Tap steps per unit, source impedances and far-end pads at the held codes."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    # The varactor overflows cosh in a second operating point after the AC run, so the two
    # analyses run in separate decks.
    run_ngspice(work, "taps_ac", taps_deck(header, netlist, codes, units, "ac"))
    run_ngspice(work, "taps", taps_deck(header, netlist, codes, units, "tran"))

    impedances = {}
    for name in (*TAPS, "far"):
        data = read_columns(work / f"ac_{name}.txt", 2)
        impedances[name] = model.impedance(data[:, 0], data[:, 1] + 1j * data[:, 2],
                                           what=f"impedance {name}")
    data = read_columns(work / "taps.txt", len(TAPS))

    taps = []
    delays = {}
    swings = {}
    for column, tap in enumerate(TAPS, start=1):
        wave = model.uniform(data[:, 0], data[:, column], what=f"{tap} tap")
        rising = model.step_response(wave, T_RISE, True, SETTLE)
        falling = model.step_response(wave, T_FALL, False, SETTLE)
        count = max(units[tap], 1)
        step = model.tap_step(rising, falling, count)

        # Zs from Zs || R_term, as the probe saw it with the termination in place
        measured = impedances[tap]
        source = model.impedance(measured.freqs,
                                 1 / (1 / measured.ohms - 1 / TERMINATION_OHM),
                                 what=f"source {tap}")
        taps.append(model.Tap(tap, step, source, TERMINATION_OHM))

        final = step.volts[-1]
        half = np.flatnonzero(np.abs(step.volts) >= abs(final) / 2)[0]
        delays[tap] = half * step.step * 1e12
        swings[tap] = final * 1e3
    return Blocks(tuple(taps), impedances["far"], delays, swings)


def even_odd_mismatch(rises, falls, settled=SETTLED_PS * 1e-12):
    """High time minus low time of a square wave once it has settled, from its crossings.

    The corrector's output is still drifting after a few cycles, so the last three cycles'
    differences m_k are taken as m_inf + a r^k and extrapolated (Aitken's delta-squared).
    """
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    falls = falls[falls > rises[0]]
    high = falls[:rises.size] - rises[:falls.size]
    low = rises[1:falls.size + 1] - falls[:rises.size - 1]
    if high.size < 3 or low.size < 3 or np.any(high <= 0) or np.any(low <= 0):
        raise BenchError("clock bench: the mux output does not toggle with the clock")
    cycles = (high[:low.size] - low)[-3:]
    first, second = np.diff(cycles)
    if abs(second) <= settled:
        return float(cycles[-1])
    ratio = second / first if first else np.inf
    if not 0 < ratio < 1:
        raise BenchError(f"clock bench: the mux output's duty has not settled "
                         f"({', '.join(f'{m * 1e12:.2f}' for m in cycles)} ps)")
    return float(cycles[-1] + second * ratio / (1 - ratio))


def measure_clock(work, header, netlist, codes):
    """Even minus odd UI at the CML mux output, and RJ as the clock's noise over its slew."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    cycles = range(1, CLOCK_CYCLES_MEASURED + 1)
    log = run_ngspice(work, "clock", clock_deck(header, netlist, codes, transient=True))
    values = echoed(log, [f"{name}{k}" for k in cycles for name in ("rise", "fall", "slew")])
    log = run_ngspice(work, "clock_noise", clock_deck(header, netlist, codes, transient=False))
    values.update(echoed(log, ["crossing", "balance", "noise"]))
    if abs(values["balance"]) > BALANCE_LIMIT:
        raise BenchError(f"clock bench: the buffer sits {values['balance'] * 1e3:.3g} mV off "
                         "balance at the crossing, so its noise is not read there")

    mismatch = even_odd_mismatch([values[f"rise{k}"] for k in cycles],
                                 [values[f"fall{k}"] for k in cycles])
    slew = float(np.mean([values[f"slew{k}"] for k in cycles]))
    if slew <= 0:
        raise BenchError(f"clock bench: the mux clock rises with a slope of {slew:.3g} V/s")
    return Clock(duty_mismatch=mismatch, rj=values["noise"] / slew, noise_v=values["noise"],
                 slew=slew)


def signoff_environment():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run it through signoff)")
    for path in (header, netlist):
        if not pathlib.Path(path).is_file():
            raise BenchError(f"missing {path}")
    return header, netlist
