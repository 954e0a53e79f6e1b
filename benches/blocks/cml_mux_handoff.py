# run from the project root as python3 benches/blocks/cml_mux_handoff.py --corner tt_025C_1v80 --work /tmp/handoff
"""Hand-off from mux4to2 into the CML mux, with the lane's own clock paths and PRBS7 data."""
import argparse
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import core_deck  # noqa: E402
import lane  # noqa: E402
from dewtap import prbs  # noqa: E402

UI = 500e-12
CELLS = ["ckbuf", "mux8to4", "mux4to2", "dcc", "clk_cml", "cml_mux2", "bias", "tune_dac",
         "ap_stage", "delay_core", "duty_sense"]
UNUSED_BIAS = ["ib_pre", "ib_main", "ib_post", "ib_drv", "ib_ref", "ib_mult"]
SAVED = ["serp", "sern", "ck1gp", "ck1gn", "ck500p", "ck500n",
         "xmux2.d0_p", "xmux2.d0_n", "xmux2.d1_p", "xmux2.d1_n"]

# wire loads of dewtap_tx and dewtap_loops on the nets the deck keeps
WIRES = {"lane4_0": 10, "lane4_1": 10, "lane4_2": 10, "lane4_3": 10, "ck250p": 15, "ck250n": 15,
         "ck500p": 15, "ck500n": 15, "lane2_0": 10, "lane2_1": 10, "ck1g": 10, "serp": 10,
         "sern": 10, "vtune": 40, "ck1gp": 35, "ck1gn": 35}


def deck(header, work, stop, dll, dcc, dcc_half):
    bits = prbs.prbs7(8 * (int(stop / lane.SER_PERIOD) + 3), 0x7F)
    groups = [int(sum(int(bits[8 * m + k]) << k for k in range(8))) for m in range(len(bits) // 8)]
    lines = ["* CML mux hand-off, serializer front, corrector and clock buffer",
             f".include {header}"]
    lines += [f".include {ROOT / 'analog' / (cell + '.spice')}" for cell in CELLS]
    lines += lane.kit_subckt(lane.STD_CELLS, lane.FLIP_FLOP)

    lines += ["", "* supplies and bench clocks behind 50 ohm, as in the lane",
              "vdd vdd 0 {vdd}", "iref vdd iref 100u"]
    for name, period, duty in (("clk250", 4e-9, 0.5), ("clk500", 2e-9, 0.5),
                               ("clk1g", 1e-9, lane.CLOCK_DUTY)):
        high = duty * period - lane.EDGE
        lines.append(f"v{name} {name}_src 0 pulse(0 {{vdd}} 0 50p 50p {high * 1e12:.1f}p "
                     f"{period * 1e12:.1f}p)")
        lines.append(f"r{name} {name}_src {name} 50")

    lines += ["", "* output register of the logic"] + lane.data_sources(groups)
    for k in range(8):
        lines += [f"xff{k} clk250 ser_d{k} 0 0 vdd vdd ser{k} {lane.FLIP_FLOP}",
                  f"cw_ser{k} ser{k} 0 20f"]

    lines += ["", "* held codes"]
    for name, width, value in (("dll", 6, dll), ("dcc", 5, dcc)):
        lines += [f"v{name}{k} {name}{k} 0 {{vdd*{value >> k & 1}}}" for k in range(width)]
    lines += ["vdll_half dll_half 0 0", f"vdcc_half dcc_half 0 {{vdd*{dcc_half}}}"]

    lines += ["", "* bias, unused outputs into diode loads",
              "xbias iref ib_clk ib_mux ib_core ib_pre ib_main ib_post ib_drv ib_dac ib_ref "
              "ib_mult ib_dcc vcm vdd 0 bias"]
    lines += [f"xload_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 "
              "pd=16.58 ps=16.58" for net in UNUSED_BIAS]
    lines += [
        "", "* lane from the serializer to the delay core",
        "xck250 clk250 ck250p ck250n vdd 0 ckbuf",
        "xck500 clk500 ck500p ck500n vdd 0 ckbuf",
        "xmux8 ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 ck250p ck250n lane4_0 lane4_1 lane4_2 "
        "lane4_3 vdd 0 mux8to4",
        "xmux4 lane4_0 lane4_1 lane4_2 lane4_3 ck500p ck500n lane2_0 lane2_1 vdd 0 mux4to2",
        "xdcc clk1g dcc0 dcc1 dcc2 dcc3 dcc4 dcc_half 0 0 vdd 0 vtune ib_dcc ck1g vdd 0 dcc",
        "xclk ck1g ck1gp ck1gn ib_clk vdd 0 clk_cml",
        "xmux2 lane2_0 lane2_1 ck1gp ck1gn serp sern ib_mux vdd 0 cml_mux2",
        *core_deck.with_idle_replica("xcore", {
            "inp": "serp", "inn": "sern", "t0p": "t0p", "t0n": "t0n", "t2p": "t2p", "t2n": "t2n",
            "t4p": "t4p", "t4n": "t4n", "vtune": "vtune", "ibias": "ib_core",
            "vdd": "vdd"}),
        "xdac dll0 dll1 dll2 dll3 dll4 dll5 dll_half vcm vtune ib_dac vdd 0 tune_dac",
        "xsense ck1gp ck1gn dccp dccn vdd 0 duty_sense",
        "csense_p dccp 0 20f",
        "csense_n dccn 0 20f",
    ]
    lines += ["", "* estimated wire loads"]
    lines += [f"cw_{net} {net} 0 {farads}f" for net, farads in WIRES.items()]

    # The default solver, because KLU's first time step can fail on the line's varactors here.
    vectors = " ".join(f"v({node})" for node in SAVED)
    lines += ["", ".control", "set num_threads=1", *lane.pulses.OP_OPTIONS, "option sparse",
              f"save {vectors}", f"tran 2p {stop * 1e9:.3f}n 0 5p",
              f"wrdata {work / 'handoff.txt'} {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n", bits


def crossings(t, v, rising=None):
    above = v > 0
    index = np.flatnonzero(above[:-1] != above[1:])
    times = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    if rising is None:
        return times, above[index + 1]
    return times[above[index + 1] == rising]


def figures(work, bits, start):
    table = np.loadtxt(work / "handoff.txt")
    t = table[:, 0]
    wave = {node: table[:, 2 * k + 1] for k, node in enumerate(SAVED)}

    # bits at the mux output, aligned to the sent pattern over every latency and phase
    out = wave["serp"] - wave["sern"]
    slots = int((t[-1] - start - 1e-9) / UI)
    first = int(start / UI)
    best = None
    for lag in range(max(0, first - 30), first + 1):
        for phase in np.arange(0, UI, UI / 16):
            received = np.interp(start + phase + UI * np.arange(slots), t, out) > 0
            errors = np.count_nonzero(received != bits[lag:lag + slots].astype(bool))
            if best is None or errors < best[0]:
                best = (errors, slots)
    result = {"bit_errors": best[0], "bits_counted": best[1]}

    # lane crossings inside the mux against the rising edge of ckp, which captures them
    clock = wave["ck1gp"] - wave["ck1gn"]
    edges = crossings(t, clock, rising=True)
    edges = edges[edges > start]
    for name in ("d0", "d1"):
        times, _ = crossings(t, wave[f"xmux2.{name}_p"] - wave[f"xmux2.{name}_n"])
        times = times[times > start - 1e-9]
        setup = [edge - times[times < edge][-1] for edge in edges if np.any(times < edge)]
        hold = [times[times >= edge][0] - edge for edge in edges if np.any(times >= edge)]
        result[f"{name}_setup_ps"] = min(setup) * 1e12
        result[f"{name}_hold_ps"] = min(hold) * 1e12

    ck500 = crossings(t, wave["ck500p"] - wave["ck500n"])[0]
    ck500 = ck500[ck500 > start - 1e-9]
    result["capture_after_ck500_ps"] = float(np.mean([edge - ck500[ck500 < edge][-1]
                                                      for edge in edges])) * 1e12
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--header", help="corner header (default: build/corners/CORNER.spice)")
    parser.add_argument("--work", default=".")
    parser.add_argument("--dll", type=int, default=43)
    parser.add_argument("--dcc", type=int, default=25)
    parser.add_argument("--dcc-half", type=int, default=0)
    parser.add_argument("--stop", type=float, default=45e-9)
    parser.add_argument("--start", type=float, default=12e-9, help="first time counted")
    args = parser.parse_args()

    work = pathlib.Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    header = args.header or str(ROOT / "build" / "corners" / f"{args.corner}.spice")
    text, bits = deck(header, work, args.stop, args.dll, args.dcc, args.dcc_half)
    (work / "handoff.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "handoff.sp"], cwd=work, capture_output=True,
                         text=True)
    (work / "handoff.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "rror" in run.stdout or not (work / "handoff.txt").exists():
        sys.exit(f"cml_mux_handoff: ngspice failed, see {work / 'handoff.log'}")
    for name, value in figures(work, bits, args.start).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
