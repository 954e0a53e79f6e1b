#!/usr/bin/env python3
"""Design bench of the delay line at one corner."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
from line_measure import flatness, held_code, rows, steepest_step, swing  # noqa: E402
from dewtap.prbs import prbs7  # noqa: E402

CODES = 64
TARGET_PS = 500.0
UI = 0.5e-9
EDGE = 50e-12
BITS = 40
START = 1e-9
SWING_START = 4e-9

# Bias outputs that this bench does not use go into a diode like their consumer's.
DIODE = "sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58"


def bias_instance():
    header = (ROOT / "analog/bias.spice").read_text()
    match = re.search(r"^\.subckt\s+bias\s+(.*?)\n(?!\+)", header, re.M | re.S)
    if not match:
        raise SystemExit("line_corners: no bias subcircuit in analog/bias.spice")
    ports = match.group(1).replace("\n+", " ").split()
    used = {"iref", "ib_core", "ib_dac", "ib_pre", "ib_main", "ib_post", "vcm"}
    nodes, loads = [], []
    for port in ports:
        if port == "vdd":
            nodes.append("vdd_bias")
        elif port == "vss":
            nodes.append("0")
        else:
            nodes.append(port)
            if port not in used:
                loads.append(f"xload_{port} {port} {port} 0 0 {DIODE}")
    if "ib_core" not in ports:
        raise SystemExit("line_corners: the bias block has no ib_core output for the delay core")
    return "xbias " + " ".join(nodes) + " bias\n" + "\n".join(loads)


def corner_vdd(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", header.read_text(), re.M)
    if not match:
        raise SystemExit(f"line_corners: no .param vdd in {header}")
    return float(match.group(1))


def input_source(name, node, level, vdd, bits):
    # PRBS7 at 2 Gb/s, 500 mVppd around the CML mux's common mode, for the transient alone
    common = vdd - 0.2
    def side(bit):
        return common + level * (bit - 0.5) * 0.25

    # The pattern starts from the DC level, so the transient's operating point is the one
    # already found for the AC runs.
    points = [(0.0, common), (START - EDGE / 2, common), (START + EDGE / 2, side(bits[0]))]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            points.append((START + n * UI - EDGE / 2, side(bits[n - 1])))
            points.append((START + n * UI + EDGE / 2, side(bits[n])))
    pwl = " ".join(f"{t:.4e} {v:.5f}" for t, v in points)
    return f"{name} {node} 0 dc {common:.4f} ac {0.5 * level} pwl({pwl})"


STAGE = ROOT / "analog/ap_stage.spice"
NETLIST = os.environ.get("SIGNOFF_NETLIST")


def cells():
    # the leaf cells from signoff's netlist when it runs the bench, else from analog/
    if NETLIST:
        return f".include {NETLIST}"
    files = [STAGE] + [ROOT / f"analog/{cell}.spice" for cell in ("delay_core", "tune_dac", "bias", "predrv")]
    return "\n".join(f".include {path}" for path in files)


def deck(header, vdd, body, nodesets=""):
    bits = [1] * 7 + [int(bit) for bit in prbs7(BITS - 7)]
    return f"""* delay line at one corner
.include {header}
{cells()}

* supplies, one a block for the current figures
vcore vdd_core 0 {vdd}
vdac vdd_dac 0 {vdd}
vbias vdd_bias 0 {vdd}
vpre vdd_pre 0 {vdd}
iref vdd_bias iref 100u

{bias_instance()}

* code and half bit, static CMOS levels
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vch ch 0 0
xdac c0 c1 c2 c3 c4 c5 ch vcm vtune ib_dac vdd_dac 0 tune_dac

* line and replica from the same 50 ohm sources
{input_source("vinp", "srcp", 1, vdd, bits)}
{input_source("vinn", "srcn", -1, vdd, bits)}
rsp srcp inp 50
rsn srcn inn 50
rrp srcp rinp 50
rrn srcn rinn 50
xcore inp inn t0p t0n t2p t2n t4p t4n rinp rinn routp routn vtune ib_core vdd_core 0 delay_core

* pre-drivers on the taps, and one on the replica output in place of the multiplier port
xpre_pre t0p t0n prep pren ib_pre vdd_pre 0 predrv units=8
xpre_main t2p t2n mainp mainn ib_main vdd_pre 0 predrv units=32
xpre_post t4p t4n postp postn ib_post vdd_pre 0 predrv units=16
xpre_rep routp routn repp repn ib_main vdd_pre 0 predrv units=32

{nodesets}

.control
set num_threads=1
set width=300
{body}
.endc
.end
"""


def code_lines(code, half, vdd):
    lines = [f"alter @vc{bit}[dc] = {vdd * ((code >> bit) & 1)}" for bit in range(6)]
    lines.append(f"alter @vch[dc] = {vdd * half}")
    return "\n".join(lines)


DELAY_AT_500 = """ac lin 1 500e6 500e6
let hline = (v(t2p)-v(t2n))/(v(t0p)-v(t0n))
let hrep = (v(routp)-v(routn))/(v(xcore.rt0p)-v(xcore.rt0n))
let hrepin = (v(routp)-v(routn))/(v(rinp)-v(rinn))
let dline = -cph(hline)/(2*pi*frequency)*1e12
let drep = -cph(hrep)/(2*pi*frequency)*1e12
let drepin = -cph(hrepin)/(2*pi*frequency)*1e12
"""


def sweep_body(vdd):
    # delay against code, and the second stage's drive and drain levels for the Ct probe
    body = [code_lines(0, 0, vdd), "op",
            "let drive0 = v(xcore.xs2.drvp)", "let drain0 = v(xcore.d2p)",
            "echo \"LEVELS $&drive0 $&drain0\""]
    for code in range(CODES):
        body += [code_lines(code, 0, vdd), "op", "let vt = v(vtune)", f"echo \"TUNE {code} $&vt\"",
                 DELAY_AT_500, f"echo \"CODE {code} $&dline $&drep $&drepin\"", "destroy all"]
    return "\n".join(body)


def tuning_branch():
    # the stage's own tuning devices, renamed onto the probe's nodes
    text = (ROOT / "analog/ap_stage.spice" if NETLIST else STAGE).read_text()
    nodes = {"xcfp": "drive drain", "xccp": "drive var", "xcvp": "drain var 0", "xrvp": "var vtune 0"}
    lines = []
    for name, probe in nodes.items():
        match = re.search(rf"^{name}\s+(\S+\s+){{{len(probe.split())}}}(.*)$", text, re.M)
        if not match:
            raise SystemExit(f"line_corners: no {name} in the stage for the Ct probe")
        lines.append(f"{name} {probe} {match.group(2)}")
    return "\n".join(lines)


def probe_deck(header, levels, tunes):
    # Ct of one tuning branch at the stage's own levels, as the varactor sees them at each vtune
    body = []
    for tune in tunes:
        body += [f"alter @vtn[dc] = {tune}", "op", "ac lin 1 500e6 500e6",
                 "let ct = abs(imag(i(vdrain)))/(2*pi*frequency)*1e15",
                 f"echo \"CT {tune} $&ct\"", "destroy all"]
    return f"""* tuning branch of the delay stage at fixed levels
.include {header}
vdrive drive 0 dc {levels[0]} ac 1
vdrain drain 0 dc {levels[1]}
vtn vtune 0 dc {tunes[0]}
{tuning_branch()}

.control
set num_threads=1
{chr(10).join(body)}
.endc
.end
"""


def held_body(vdd, code, half):
    stop = START + BITS * UI
    return "\n".join([

        # half step
        code_lines(code, 0, vdd), "op", DELAY_AT_500, "echo \"HALF 0 $&dline\"",
        "destroy all",
        code_lines(code, 1, vdd), "op", DELAY_AT_500, "echo \"HALF 1 $&dline\"",
        "destroy all",

        # held code: operating point, currents and headroom
        code_lines(code, half, vdd), "op",
        "let icore = -1e3*i(vcore)", "let idac = -1e3*i(vdac)",
        *[f"let s{n}{side} = v(xcore.xs{n}.src{side})" for n in (1, 2, 3, 4) for side in "pn"],
        "echo \"SOURCES " + " ".join(f"$&s{n}{side}" for n in (1, 2, 3, 4) for side in "pn") + "\"",
        "let drain = v(xcore.d2p)", "let vcmv = v(vcm)", "let vt = v(vtune)",
        "echo \"OP $&icore $&idac $&drain $&vcmv $&vt\"",

        # delay and four-stage gain
        DELAY_AT_500, "echo \"DELAY $&dline $&drep $&drepin\"", "destroy all",
        "ac lin 39 50e6 1e9",
        "let g4 = db((v(t4p)-v(t4n))/(v(t0p)-v(t0n)))",
        "let index = 0",
        "while index < length(frequency)",
        "  let f = frequency[index]",
        "  let g = g4[index]",
        "  echo \"GAIN $&f $&g\"",
        "  let index = index + 1",
        "end",
        "destroy all",

        # tap swing, PRBS7 at 2 Gb/s
        f"tran 5p {stop:.4e} 0 5p",
        "let t0d = v(t0p)-v(t0n)", "let t2d = v(t2p)-v(t2n)", "let t4d = v(t4p)-v(t4n)",
        "let pred = v(prep)-v(pren)", "let maind = v(mainp)-v(mainn)", "let postd = v(postp)-v(postn)",
        "linearize t0d t2d t4d pred maind postd",
        "wrdata taps.txt t0d t2d t4d pred maind postd",
    ])


def starting_point(folder, header, vdd):
    # One operating point at code 0, given to every later run as .nodeset. The kit's varactor
    # model overflows cosh on the way to some codes' operating points when each starts from
    # nothing, and a start next to the answer avoids that. The first of these ways to the
    # starting point that gets there without a model error is taken.
    ways = [".option noopiter gminsteps=0", "", ".option noopiter gminsteps=0 srcsteps=20"]
    for way in ways:
        text = run(folder, "start", deck(header, vdd, code_lines(0, 0, vdd) + "\nop\nprint all", way),
                   fail=False)
        if text is not None:
            break
    else:
        sys.exit(f"line_corners: no clean operating point in {folder / 'start.spice'}")
    voltages = []
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z0-9_.]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        name = match.group(1) if match else ""
        # the code, the DAC and the tuning node move with the code, so they start free
        free = re.match(r"^(c[0-5]|ch|vtune|xdac\..*|.*\.var[pn])$", name)
        if match and "#" not in name and not free:
            voltages.append(f".nodeset v({match.group(1)})={match.group(2)}")
    if len(voltages) < 100:
        sys.exit(f"line_corners: only {len(voltages)} node voltages in the starting point")
    return "\n".join(voltages)


def run(folder, name, text, fail=True):
    path = folder / f"{name}.spice"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    output = done.stdout + done.stderr
    bad = [line for line in output.splitlines()
           if re.search(r"\berror\b|\bfatal\b|singular|failed|timestep too small", line, re.I)]
    if done.returncode != 0 or bad:
        if not fail:
            return None
        sys.exit(f"line_corners: ngspice failed in {path}: {bad[:3] or done.returncode}")
    return done.stdout


def taps(path):
    # wrdata gives a time column before every vector
    if not path.exists():
        sys.exit(f"line_corners: no tap waveform {path}")
    table = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(table) < 100 or any(len(row) != 12 for row in table):
        sys.exit(f"line_corners: {path} is short or garbled")
    values = [[float(field) for field in row] for row in table]
    return [[row[0] for row in values]] + [[row[2 * k + 1] for row in values] for k in range(6)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--headers", default=str(ROOT / "build/corners"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--stage", default=None, help="another ap_stage file, for design comparisons")
    args = parser.parse_args()

    global STAGE
    if args.stage:
        STAGE = pathlib.Path(args.stage).resolve()
        if not STAGE.exists():
            sys.exit(f"line_corners: no stage file {STAGE}")

    if os.environ.get("SIGNOFF_HEADER"):
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
        if args.stage and NETLIST:
            sys.exit("line_corners: --stage does not apply to signoff's netlist")
    elif args.corner:
        header = pathlib.Path(args.headers) / f"{args.corner}.spice"
        folder = pathlib.Path(args.out or ROOT / "build" / "line_corners" / args.corner).resolve()
    else:
        sys.exit("line_corners: give --corner, or run under signoff with SIGNOFF_HEADER set")
    if not header.exists():
        sys.exit(f"line_corners: no corner header {header} (python3 tools/corner_header.py build/corners)")
    vdd = corner_vdd(header)
    folder.mkdir(parents=True, exist_ok=True)

    # delay against code
    nodesets = starting_point(folder, header, vdd)
    text = run(folder, "sweep", deck(header, vdd, sweep_body(vdd), nodesets))
    levels = rows(text, "LEVELS", 2)[0]
    table = rows(text, "CODE", 4)
    tune = rows(text, "TUNE", 2)
    if [int(row[0]) for row in table] != list(range(CODES)) or len(tune) != CODES:
        sys.exit("line_corners: the code sweep is incomplete")
    delays = [row[1] for row in table]
    code, half, crossing = held_code(delays, TARGET_PS)
    step, step_code = steepest_step(delays)

    # held code
    text = run(folder, "held", deck(header, vdd, held_body(vdd, code, half), nodesets))
    halves = rows(text, "HALF", 2)
    if [row[0] for row in halves] != [0, 1]:
        sys.exit("line_corners: the half-step runs are incomplete")
    without, with_half = halves[0][1], halves[1][1]
    source_min = min(rows(text, "SOURCES", 8)[0])
    icore, idac, drain, vcm, vtune = rows(text, "OP", 5)[0]
    delay, replica, replica_input = rows(text, "DELAY", 3)[0]

    # Ct at code 0, at the held code and at code 63
    tunes = [tune[0][1], vtune, tune[-1][1]]
    ct = [row[1] for row in rows(run(folder, "ct", probe_deck(header, levels, tunes)), "CT", 2)]
    if len(ct) != 3:
        sys.exit("line_corners: the Ct probe is incomplete")
    gains = [row[1] for row in rows(text, "GAIN", 2)]
    if len(gains) != 39:
        sys.exit(f"line_corners: {len(gains)} gain points, expected 39")
    wave = taps(folder / "taps.txt")
    skip = sum(1 for t in wave[0] if t < SWING_START)
    columns = wave
    full = delays[code + 1] - delays[code] if code + 1 < CODES else float("nan")

    figures = {
        "lock_code": crossing,
        "held_code": code + half / 2,
        "delay_two_stage_ps": delay,
        "replica_delay_ps": replica,
        "replica_input_delay_ps": replica_input,
        "replica_mismatch_ps": replica - delay,
        "delay_code0_ps": delays[0],
        "delay_code63_ps": delays[-1],
        "delay_step_max_ps": step,
        "delay_step_max_code": step_code,
        "half_step_ps": with_half - without,
        "half_step_ratio": (with_half - without) / full,
        "ct_code0_ff": ct[0],
        "ct_held_ff": ct[1],
        "ct_code63_ff": ct[2],
        "ct_low_pct": 100 * (ct[0] / ct[1] - 1),
        "ct_high_pct": 100 * (ct[2] / ct[1] - 1),
        "gain_flatness_db": flatness(gains),
        "gain_50mhz_db": gains[0],
        "gain_1ghz_db": gains[-1],
        "tap_t0_mvppd": 1e3 * swing(columns[1], skip),
        "tap_t2_mvppd": 1e3 * swing(columns[2], skip),
        "tap_t4_mvppd": 1e3 * swing(columns[3], skip),
        "predrv_pre_mvppd": 1e3 * swing(columns[4], skip),
        "predrv_main_mvppd": 1e3 * swing(columns[5], skip),
        "predrv_post_mvppd": 1e3 * swing(columns[6], skip),
        "pair_source_min_v": source_min,
        "drain_v": drain,
        "vcm_v": vcm,
        "vtune_v": vtune,
        "tune_span_v": tune[0][1] - tune[-1][1],
        "core_current_ma": icore,
        "core_power_mw": icore * vdd,
        "dac_current_ma": idac,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"line_corners: {error}")
