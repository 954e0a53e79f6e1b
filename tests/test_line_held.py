"""Held-code check, low-frequency gain and the logic's wait of the line bench."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import dll_loop  # noqa: E402
import line  # noqa: E402
from dewtap import held  # noqa: E402
from dewtap.loops import Comparator, Loop  # noqa: E402

# A delay balance of 32.3 with 1.5 codes of offset in each phase, 1.2 mV a code
SLOPE = 1.2e-3
CODES = np.array([4.0, 32.0, 60.0])


def offset_loop(balance=32.3, offset=1.5):
    return Loop.chopped(codes=CODES, signal=-SLOPE * (CODES - balance), path_v=offset * SLOPE, settle_ns=60.0)


def tracked(loop, comparator, decisions=40):
    """Trace of two bang-bang trackers, one per chop phase, taking turns from code 32."""
    codes = {0: 32, 1: 32}
    trace = [(0.0, "trim", 0, 0)]
    for k in range(2 * decisions):
        phase = k % 2
        q = comparator.decide(loop.v(codes[phase], phase), 0)
        trace.append((0.16 * k, "dll", phase, codes[phase]))
        trace.append((0.16 * k + 0.01, "dcc", phase, 16))
        # phase 1's decisions are inverted by the logic
        codes[phase] += 1 if q != phase else -1
    return trace


def plant(loop, comparator):
    def decide(runs):
        return [{"phase": phase, "side": side, "code": code, "half": half,
                 "q": comparator.decide(loop.v(code + half / 2, phase), 0)}
                for points in runs for phase, side, (code, half) in points]
    return decide


def test_a_per_phase_offset_passes_at_each_phases_own_points():
    loop = offset_loop()
    comparator = Comparator(offset_v=0.0, trim_step_v=0.5e-3)
    assert loop.balance(0) == pytest.approx(33.8)
    assert loop.balance(1) == pytest.approx(30.8)
    trace = tracked(loop, comparator)
    errors, averages, rows = line.held_code_check(trace, plant(loop, comparator))
    assert averages == {0: 33.5, 1: 30.5}
    # the logic holds the mean of the two averages
    assert (averages[0] + averages[1]) / 2 == 32.0
    assert errors == 0
    assert sorted((row["phase"], row["side"], row["code"], row["half"]) for row in rows) == [
        (0, 0, 32, 1), (0, 1, 34, 1), (1, 0, 29, 1), (1, 1, 31, 1)]

    # the same decisions at the mean's points give the same sign twice in each phase
    mean = held.points(32.0, line.FULL_SCALE)
    rows = plant(loop, comparator)(dll_loop.held_runs({0: mean, 1: mean}))
    pairs = {phase: tuple(row["q"] for row in sorted(rows, key=lambda row: row["side"]) if row["phase"] == phase)
             for phase in (0, 1)}
    assert held.errors(pairs) == 2


def test_a_held_code_two_codes_off_fails_in_both_phases():
    loop = offset_loop(balance=32.3, offset=0.0)
    comparator = Comparator(offset_v=0.0, trim_step_v=0.5e-3)
    trace = tracked(loop, comparator)
    shifted = offset_loop(balance=34.8, offset=0.0)
    errors, _, _ = line.held_code_check(trace, plant(shifted, comparator))
    assert errors == 2
    errors, _, _ = line.held_code_check(trace, plant(loop, comparator))
    assert errors == 0


def test_a_missing_or_garbled_decision_fails():
    loop = offset_loop()
    comparator = Comparator(offset_v=0.0, trim_step_v=0.5e-3)
    trace = tracked(loop, comparator)

    def short(runs):
        return plant(loop, comparator)(runs)[:3]

    def garbled(runs):
        rows = plant(loop, comparator)(runs)
        rows[2]["q"] = None
        return rows

    for decide in (short, garbled):
        with pytest.raises(ValueError):
            line.held_code_check(trace, decide)
    with pytest.raises(ValueError):
        line.held_code_check(trace[:20], plant(loop, comparator))


def test_gain_at_the_sweep_start_and_outside():
    f = np.linspace(50e6, 1e9, 40)
    gain = -2.0 - 1e-9 * f
    assert line.gain_at(f, gain, 50e6) == pytest.approx(-2.05)
    assert line.gain_at(f, gain[::-1], 1e9) == pytest.approx(-2.05)
    with pytest.raises(line.BenchError):
        line.gain_at(f, gain, 40e6)


def test_logic_wait_from_the_rtl(tmp_path):
    assert line.logic_wait_ns(4) == 152
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("module m #(\n  parameter int DLL_SETTLE_CYCLES = 12,  // 96 ns\n  parameter int X = 3\n);\n")
    assert line.logic_wait_ns(4, path=rtl) == 96
    for text in ("module m;\n", "parameter int DLL_SETTLE_CYCLES = 12,\nparameter int DLL_SETTLE_CYCLES = 13)\n",
                 "parameter int DLL_SETTLE_CYCLES = twelve,\n"):
        rtl.write_text(text)
        with pytest.raises(line.BenchError):
            line.logic_wait_ns(4, path=rtl)
