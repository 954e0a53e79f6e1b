#!/usr/bin/env python3
"""Duty bench: the duty loop trained by the RTL on its transistor curves, then the pad at the held code."""

import os
import pathlib
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import dll_loop  # noqa: E402
import duty_loop  # noqa: E402
from dewtap import measure  # noqa: E402

PRESET = 2
PRESET_UNITS = {0: (0, 32, 0), 1: (0, 26, 6), 2: (3, 21, 8), 3: (0, 22, 10)}
MID_CODE = (15, 1)

# pad runs, the mid code and the held code, each from its own operating point and read over its
# last UIS_READ unit intervals
# The mux's capture latches start metastable while the bench clock is still, and at tt one wrong
# bit from that start reaches the pad near 3 ns, so the read starts at 3.5 ns.
PAD_STOP = 7.5e-9
UIS_READ = 6
PAD_STEP = 5e-12
UI = 500e-12

# The delay loop is held before the duty loop starts, and its held code does not depend on the duty
# curve, so the first training answers the duty loop with a straight line through the mid code.
STAND_IN_CODES = (0.0, 31.0)
STAND_IN_SIGNAL = (20e-3, -20e-3)

TAPS = (("t0", 8, "ib_pre", "pre"), ("t2", 32, "ib_main", "main"), ("t4", 16, "ib_post", "post"))


class BenchError(RuntimeError):
    """A simulation failed or left a result that cannot be read."""


def bus(name, width, value):
    return [(f"{name}{k}", (value >> k) & 1) for k in range(width)]


def pad_deck(header, netlist, top, dll_code, dll_half, codes, sense_starts):
    """Clock through the corrector, CML mux on a 1010 pattern, line, pre-drivers, driver and pads.

    codes are (dcc_code, dcc_half) pairs, each run from its own operating point, because the
    corrector's unit wells and mirror gates take tens of ns to follow a code change. The sense
    starts settled at each code, because from the operating point its first nodes would load the
    two clock outputs unevenly and move the clock's crossings.
    """
    pre, main, post = PRESET_UNITS[PRESET]
    lines = ["* duty corrector to the pad, 1010 at 2 Gb/s", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in top]
    lines += ["", ".param code=0", ".param half=0"]
    lines += [f".param {node}_ic=1" for node in duty_loop.SENSE_NODES]
    for k in range(duty_loop.BITS):
        lines.append(f".param bit{k}={{floor(code/{2 ** k})-2*floor(code/{2 ** (k + 1)})}}")
    lines += [""] + duty_loop.bias_lines() + [""]
    lines += duty_loop.clock_lines() + [""]
    lines += duty_loop.dac_lines(dll_code, dll_half) + [""]
    lines.append("* corrector code lines from the logic behind 50 ohm")
    for k in range(duty_loop.BITS):
        lines.append(f"vdcc{k} dcc{k}_src 0 {{bit{k}*vdd}}")
        lines.append(f"rdcc{k} dcc{k}_src dcc{k} 50")
    lines.append("vdcc_half dcc_half_src 0 {half*vdd}")
    lines.append("rdcc_half dcc_half_src dcc_half 50")
    lines += [""] + duty_loop.clock_path_lines() + [""]
    lines += ["* duty sense on the clock buffer as in the lane, its capacitors at their settled values",
              "xsense ck1gp ck1gn sense_p sense_n vdd 0 duty_sense",
              ".ic v(xsense.midp)={midp_ic} v(xsense.midn)={midn_ic} v(sense_p)={outp_ic} v(sense_n)={outn_ic}", "",
              "* delay line, pre-drivers and the segmented driver at the preset",
              "xline serp sern t0p t0n t2p t2n t4p t4n vtune ib_line vdd 0 delay_line"]
    for tap, units, bias, name in TAPS:
        lines.append(f"xpre_{name} {tap}p {tap}n {name}p {name}n {bias} vdd 0 predrv units={units}")
    segments = bus("pre", 3, pre) + bus("main", 6, main) + bus("post", 4, post)
    lines += [f"r{pin} {pin} {'vdd' if value else '0'} 1k" for pin, value in segments]
    lines += ["xdriver prep pren mainp mainn postp postn " + " ".join(pin for pin, _ in segments)
              + " txp txn ib_drv vdd 0 driver",
              "xpadp txp vdd 0 pad_esd",
              "xpadn txn vdd 0 pad_esd",
              "rload txp txn 100", ""]
    lines += duty_loop.load_lines(("ib_rep", "ib_ref", "ib_mult")) + [""]
    lines += duty_loop.control_lines()
    for index, (code, half) in enumerate(codes):
        start = duty_loop.sense_start_at(sense_starts, code + half / 2)
        lines += [f"alterparam {node}_ic = {start[node]:.6f}" for node in duty_loop.SENSE_NODES]
        lines += [f"alterparam code = {code}", f"alterparam half = {half}", "reset",
                  f"tran {PAD_STEP * 1e12:.0f}p {PAD_STOP * 1e9:.3f}n 0 {PAD_STEP * 1e12:.0f}p",
                  f"wrdata pad{index}.txt v(txp)-v(txn)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ui_mismatch(t, v, start, stop, count=UIS_READ):
    """Even/odd unit-interval mismatch of a 1010 pattern from its last count zero crossings.

    The intervals between neighbouring crossings alternate between the two halves of the mux
    clock, so the mismatch is the difference of the mean even and mean odd interval, as a
    magnitude. count must be even so that both halves are counted alike.
    """
    if count < 2 or count % 2:
        raise ValueError(f"count must be an even number of intervals, got {count}")
    rises, falls = duty_loop.crossings(t, v, 0.0)
    edges = np.sort(np.concatenate((rises, falls)))
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < count + 1:
        raise BenchError(f"only {edges.size} pad crossings between {start * 1e9:.2f} and "
                         f"{stop * 1e9:.2f} ns, {count + 1} needed")
    intervals = np.diff(edges[-(count + 1):])
    if np.any(intervals < UI / 2) or np.any(intervals > 3 * UI / 2):
        raise BenchError(f"pad intervals {np.round(intervals * 1e12, 1).tolist()} ps are not a 1010 pattern")
    return float(abs(np.mean(intervals[0::2]) - np.mean(intervals[1::2])))


def measure_pad(header, netlist, work_dir, dll_code, dll_half, held, sense_starts, top=None):
    """UI mismatch at the pad at the mid code and at the held code."""
    codes = [MID_CODE, held]
    top = top or [str(ROOT / "analog/delay_line.spice")]
    text = pad_deck(header, netlist, top, dll_code, dll_half, codes, sense_starts)
    cpu = duty_loop.run(work_dir, "pad", text,
                        [f"pad{index}.txt" for index in range(len(codes))])
    # A window of count + 1 unit intervals holds count + 1 crossings only when they happen to
    # line up with its ends, so each window is two intervals wider than the crossings it needs.
    window = (UIS_READ + 2) * UI
    found = []
    for index in range(len(codes)):
        t, v = measure.read_wave(pathlib.Path(work_dir) / f"pad{index}.txt", 1)
        found.append(ui_mismatch(t, v, PAD_STOP - window, PAD_STOP))
    return {"raw": found[0], "corrected": found[1], "cpu": cpu}


def stand_in():
    from dewtap.loops import Loop

    return Loop.chopped(codes=np.array(STAND_IN_CODES), signal=np.array(STAND_IN_SIGNAL), path_v=0.0,
                        settle_ns=duty_loop.SETTLE_NS)


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.exit("duty: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run it through signoff)")
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="duty_"))
    work.mkdir(parents=True, exist_ok=True)

    import comparator
    from dewtap.loops import Comparator, Plant
    from dewtap.training import train

    try:
        dll, dll_result = dll_loop.characterise(header, netlist, work / "dll_loop")
        cmp = comparator.characterise(header, netlist, work / "comparator")
        if not isinstance(cmp, Comparator):
            raise BenchError(f"comparator.characterise returned a {type(cmp).__name__}")

        # delay loop first, for the tuning voltage that sets the corrector's step
        locked = train(Plant(dll=dll, dcc=stand_in(), comparator=cmp), work / "training_dll",
                       preset=PRESET, idle_return=False)
        sweep = duty_loop.corrector_sweep(header, netlist, work / "duty_loop" / "sweep",
                                          locked.dll_code, locked.dll_half)
        duty, duty_result = duty_loop.characterise(header, netlist, work / "duty_loop",
                                                   locked.dll_code, locked.dll_half, sweep=sweep)
        wrong, judged = duty_loop.polarity_errors(duty_result, duty)

        trained = train(Plant(dll=dll, dcc=duty, comparator=cmp), work / "training", preset=PRESET,
                        idle_return=False)
        if (trained.dll_code, trained.dll_half) != (locked.dll_code, locked.dll_half):
            raise BenchError(f"the delay loop held {trained.dll_code} + {trained.dll_half}/2 with the duty "
                             f"curve and {locked.dll_code} + {locked.dll_half}/2 without it")
        pad = measure_pad(header, netlist, work / "pad", trained.dll_code, trained.dll_half,
                          (trained.dcc_code, trained.dcc_half), duty_result["sense_start"])
    except (BenchError, duty_loop.BenchError, dll_loop.BenchError, RuntimeError, ValueError) as error:
        sys.exit(f"duty: {error}")

    print(f"duty: delay loop held code {locked.dll_code} half {locked.dll_half}, which sets vtune "
          f"for the corrector through the tune_dac")
    print(f"duty: corrector high time at codes {list(sweep['codes'])}: "
          f"{[round(h * 1e12, 2) for h in sweep['high']]} ps from a 450 ps input")
    print(f"duty: measured steps {[(code, round(step * 1e12, 2)) for code, step in sweep['steps']]} ps, "
          f"the smallest {sweep['step_min'] * 1e12:.2f} ps")
    print(f"duty: duty loop curves at codes {[int(code) for code in duty.codes]}: phase 0 "
          f"{[round(float(v) * 1e3, 3) for v in duty.volts[0]]} mV, phase 1 "
          f"{[round(float(v) * 1e3, 3) for v in duty.volts[1]]} mV")
    print(f"duty: comparator input drift before each strobe (code, phase): "
          f"{[(code, phase, round(rate * 1e-6, 3)) for (code, phase), rate in duty_result['drift'].items()]} mV/ns")
    print(f"duty: comparator offset {cmp.offset_v * 1e3:.3f} mV, trim step {cmp.trim_step_v * 1e3:.3f} mV")
    print(f"duty: decisions judged (code, phase, q): {judged}")
    print(f"duty: RTL held dcc_code {trained.dcc_code} half {trained.dcc_half}, trim {trained.trim}, "
          f"ready {int(trained.ready)}, flags {trained.flag_names() or 'none'}, "
          f"training {trained.training_us:.2f} us")
    cpu = os.times()
    print(f"duty: CPU {cpu.user + cpu.system + cpu.children_user + cpu.children_system:.0f} s, of which "
          f"delay loop {dll_result['cpu']:.0f} s, duty loop {duty_result['cpu']:.0f} s and pad "
          f"{pad['cpu']:.0f} s")
    print(f"ui_mismatch_ps = {pad['corrected'] * 1e12:.2f}")
    print(f"ui_mismatch_raw_ps = {pad['raw'] * 1e12:.2f}")
    print(f"dcc_step_max_ps = {sweep['step_max'] * 1e12:.3f}")
    print(f"dcc_range_ps = {sweep['range'] * 1e12:.2f}")
    print(f"polarity_errors = {wrong}")


if __name__ == "__main__":
    main()
