"""Measurements of the delay-loop and line benches on signals with known answers."""

import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import dll_loop  # noqa: E402
import line  # noqa: E402
from dewtap.loops import Loop  # noqa: E402


def test_window_mean_removes_whole_periods_of_ripple():
    t = np.linspace(0, 20e-9, 4001)
    v = 3e-3 + 40e-3 * np.sin(2 * math.pi * 1e9 * t)
    assert dll_loop.window_mean(t, v, 18e-9, 4e-9) == pytest.approx(3e-3, abs=1e-6)


def test_window_mean_follows_the_end_time():
    t = np.linspace(0, 20e-9, 2001)
    v = t * 1e6
    assert dll_loop.window_mean(t, v, 10e-9, 2e-9) == pytest.approx(9e-3, rel=1e-6)
    assert dll_loop.window_mean(t, v, 20e-9, 2e-9) == pytest.approx(19e-3, rel=1e-6)


def test_window_outside_the_run_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(dll_loop.BenchError):
        dll_loop.window_mean(t, t, 12e-9)
    with pytest.raises(dll_loop.BenchError):
        dll_loop.window_mean(t, t, 3e-9, 4e-9)


@pytest.mark.parametrize("tau", [10e-9, 17e-9])
def test_settled_mean_extrapolates_a_decaying_exponential(tau):
    t = np.linspace(0, 60e-9, 12001)
    v = 5e-3 - 7e-3 * np.exp(-t / tau) + 1e-3 * np.sin(2 * math.pi * 1e9 * t)
    assert dll_loop.settled_mean(t, v, 38e-9) == pytest.approx(5e-3, abs=2e-6)
    assert abs(dll_loop.window_mean(t, v, 38e-9) - 5e-3) > 5e-5


def test_settled_mean_reads_a_settled_or_ringing_input_as_it_is():
    t = np.linspace(0, 60e-9, 6001)
    flat = np.full(t.size, 2e-3)
    assert dll_loop.settled_mean(t, flat, 38e-9) == pytest.approx(2e-3)
    ringing = 2e-3 + 0.2e-3 * np.sin(2 * math.pi * 40e6 * t)
    assert dll_loop.settled_mean(t, ringing, 38e-9) == pytest.approx(dll_loop.window_mean(t, ringing, 38e-9))


@pytest.mark.parametrize("tau, elapsed", [(12e-9, 30e-9), (70e-9, 80e-9)])
def test_equivalent_tau_of_an_exponential(tau, elapsed):
    share = math.exp(-elapsed / tau)
    assert dll_loop.equivalent_tau(share, elapsed) == pytest.approx(tau, rel=1e-9)


def test_equivalent_tau_of_a_settled_step_is_a_bound():
    assert dll_loop.equivalent_tau(0.002, 30e-9) == pytest.approx(30e-9 / math.log(100))
    assert dll_loop.equivalent_tau(-0.004, 30e-9) == pytest.approx(30e-9 / math.log(100))


@pytest.mark.parametrize("share", [1.0, 1.4, -0.3])
def test_equivalent_tau_refuses_what_no_filter_does(share):
    with pytest.raises(dll_loop.BenchError):
        dll_loop.equivalent_tau(share, 30e-9)


def test_code_bits_and_trim_bits():
    assert dll_loop.code_bits(37) == [1, 0, 1, 0, 0, 1]
    assert dll_loop.trim_bits(-1) == [1, 1, 1, 1, 1]
    assert dll_loop.trim_bits(5) == [1, 0, 1, 0, 0]
    for bad in (64, -1, 2.5):
        with pytest.raises(ValueError):
            dll_loop.code_bits(bad)
    with pytest.raises(ValueError):
        dll_loop.trim_bits(16)


def test_pwl_has_an_edge_at_each_change_only():
    text = dll_loop.pwl([0, 1, 1, 0], [0.0, 10e-9, 20e-9, 30e-9])
    assert text == "pwl(0.0000n 0 10.0000n 0 10.0500n {vdd} 30.0000n {vdd} 30.0500n 0)"
    assert "{bit2*vdd}" in dll_loop.pwl(["bit2", "next2"], [0.0, 5e-9])


def loop(signal, path=0.0, codes=(4, 32, 60)):
    return Loop.chopped(codes=np.array(codes, dtype=float), signal=np.array(signal), path_v=path,
                        settle_ns=10.0)


def test_chopped_balance_ignores_the_path_offset():
    assert dll_loop.chopped_balance(loop([3e-3, -1e-3, -5e-3], path=2e-3)) == pytest.approx(25.0)
    assert dll_loop.chopped_balance(loop([3e-3, 1e-3, -1e-3])) == pytest.approx(46.0)
    assert dll_loop.chopped_balance(loop([-3e-3, -1e-3, -5e-3])) is None


def result(decisions, codes=(4, 32, 60)):
    return {"codes": codes, "decisions": decisions}


def test_polarity_counts_each_wrong_sign():
    curve = loop([3e-3, -1e-3, -5e-3])
    right = {(4, 0): 1, (4, 1): 0, (60, 0): 0, (60, 1): 1, (32, 0): 1, (32, 1): 1}
    assert dll_loop.polarity_errors(result(right), curve)[0] == 0

    # a second inversion in phase 1 turns both of its decisions round
    doubled = dict(right)
    doubled[(4, 1)], doubled[(60, 1)] = 1, 0
    assert dll_loop.polarity_errors(result(doubled), curve)[0] == 2

    swapped = {key: 1 - value for key, value in right.items()}
    assert dll_loop.polarity_errors(result(swapped), curve)[0] == 4


def test_polarity_needs_a_balance_inside_the_codes():
    with pytest.raises(dll_loop.BenchError):
        dll_loop.polarity_errors(result({}), loop([-3e-3, -1e-3, -5e-3]))


def test_decision_levels():
    t = np.array([0.0, 1e-9, 2e-9])
    supply = np.full(3, 1.8)
    assert dll_loop.read_decision(t, np.array([0.0, 1.79, 1.8]), supply, 2e-9) == 1
    assert dll_loop.read_decision(t, np.array([1.8, 0.01, 0.0]), supply, 2e-9) == 0
    with pytest.raises(dll_loop.BenchError):
        dll_loop.read_decision(t, np.array([0.9, 0.9, 0.9]), supply, 1e-9)
    with pytest.raises(dll_loop.BenchError):
        dll_loop.read_decision(t, np.array([0.0, 0.0, 0.0]), supply, 3e-9)


@pytest.mark.parametrize("delay", [500e-12, 650e-12])
def test_phase_delay_of_a_pure_delay(delay):
    f = np.linspace(50e6, 1e9, 40)
    h = np.exp(-2j * math.pi * f * delay)
    assert line.phase_delay(f, h.real, h.imag, 500e6) == pytest.approx(delay, rel=1e-3)


def test_phase_delay_outside_the_sweep_fails():
    f = np.linspace(50e6, 400e6, 10)
    with pytest.raises(line.BenchError):
        line.phase_delay(f, np.ones(10), np.zeros(10), 500e6)


def test_flatness_spans_both_orders():
    assert line.flatness(np.array([-1.0, -2.5, -0.5])) == pytest.approx(2.0)
    assert line.flatness(np.array([-0.5, -2.5, -1.0])) == pytest.approx(2.0)


def test_peak_time_between_samples():
    t = np.linspace(0, 2e-9, 21)
    v = 1 - ((t - 1.03e-9) / 1e-9) ** 2
    assert line.peak_time(t, v) == pytest.approx(1.03e-9, abs=1e-15)
    with pytest.raises(line.BenchError):
        line.peak_time(t, t)


HELD = {0: ((41, 1), (43, 1)), 1: ((38, 0), (40, 0))}
SHARED = {0: ((41, 1), (43, 1)), 1: ((41, 1), (43, 1))}


def test_held_points_at_one_setting_share_a_transient_across_the_chop():
    runs = dll_loop.held_runs(SHARED)
    assert runs == [[(0, 0, (41, 1)), (1, 0, (41, 1))], [(0, 1, (43, 1)), (1, 1, (43, 1))]]
    for points in runs:
        decisions = [dll_loop.expected_held(phase, side) for phase, side, _ in points]
        assert decisions[0] != decisions[1]


def test_held_points_at_different_settings_each_start_from_their_operating_point():
    assert dll_loop.held_runs(HELD) == [[(0, 0, (41, 1))], [(1, 0, (38, 0))], [(0, 1, (43, 1))], [(1, 1, (40, 0))]]
    # phase 0 below and phase 1 above at one code give the same decision, so they are not chained
    crossed = {0: ((41, 0), (43, 0)), 1: ((39, 0), (41, 0))}
    assert all(len(points) == 1 for points in dll_loop.held_runs(crossed))
    assert dll_loop.expected_held(0, 0) == 1 and dll_loop.expected_held(1, 0) == 0
    assert dll_loop.expected_held(0, 1) == 0 and dll_loop.expected_held(1, 1) == 1


def test_held_runs_refuse_bad_points():
    with pytest.raises(ValueError):
        dll_loop.held_runs({0: HELD[0]})
    with pytest.raises(ValueError):
        dll_loop.held_runs({0: ((43, 1), (41, 1)), 1: HELD[1]})


def control_blocks(text):
    """The control lines of each transient of a deck, up to its destroy."""
    control = text[text.index(".control"):]
    return [block.strip().splitlines() for block in control.split("destroy all")[:-1]]


def test_characterisation_deck_alters_the_code_lines_in_place():
    text = dll_loop.deck("header", "cells", ["top"], dll_loop.CODES, dll_loop.CODES[0])
    assert "reset" not in text and "alterparam" not in text
    blocks = control_blocks(text)
    assert len(blocks) == len(dll_loop.CODES)

    # code 22 is 010110, and 60 steps on to 4 (000100) at the end of its phase 1 hold
    assert "alter vcode0 pwl = [ 0 0 ]" in blocks[1] and "alter vcode1 pwl = [ 0 $&vhigh ]" in blocks[1]
    assert "alter vcode2 pwl = [ 0 $&vhigh ]" in blocks[1] and "alter vcode4 pwl = [ 0 $&vhigh ]" in blocks[1]
    assert "alter vcode5 pwl = [ 0 0 ]" in blocks[1] and "tran 50p 48.000n 0 50p" in blocks[1]
    assert "alter vcode5 pwl = [ 0 $&vhigh 8e-08 $&vhigh 8.005e-08 0 ]" in blocks[3]
    assert "alter vcode2 pwl = [ 0 $&vhigh ]" in blocks[3]
    assert "tran 50p 88.000n 0 50p" in blocks[0] and "tran 50p 120.000n 0 50p" in blocks[3]
    for block in blocks:
        assert block.index("let vhigh = @vdd[dc]") < min(k for k, line in enumerate(block) if line.startswith("alter"))
        assert sum(line.startswith("alter vcode") for line in block) == dll_loop.BITS


def test_alter_pwl_has_an_edge_at_each_change_only():
    assert dll_loop.alter_pwl("vchop", [0, 1, 1], [0.0, 40e-9, 50e-9]) == \
        "alter vchop pwl = [ 0 0 4e-08 0 4.005e-08 $&vhigh ]"
    assert dll_loop.alter_pwl("vhalf", [1, 1], [0.0, 40e-9]) == "alter vhalf pwl = [ 0 $&vhigh ]"
    with pytest.raises(ValueError):
        dll_loop.alter_pwl("vcode0", ["bit0"], [0.0])


def test_held_deck_holds_each_point_and_shares_the_characterisation_devices():
    runs = dll_loop.held_runs(SHARED)
    hold = 60e-9
    text = dll_loop.held_deck("header", "cells", ["top"], runs, hold, trim=-3, trim_half=1, lead=30e-9)
    starts, strobes = dll_loop.held_timeline(2, hold, 30e-9)
    assert starts == pytest.approx([30e-9, 98e-9])
    assert strobes == pytest.approx([90e-9, 158e-9])
    assert "reset" not in text and "alterparam" not in text
    blocks = control_blocks(text)
    assert len(blocks) == 2
    for index, code in enumerate((41, 43)):
        block = blocks[index]
        bits = dll_loop.code_bits(code)
        for k, bit in enumerate(bits):
            assert f"alter vcode{k} pwl = [ 0 {'$&vhigh' if bit else '0'} ]" in block
        assert "alter vhalf pwl = [ 0 $&vhigh ]" in block
        assert "alter vchop pwl = [ 0 0 9.8e-08 0 9.805e-08 $&vhigh ]" in block
        assert "alter vstrobe pwl = [ 0 0 9e-08 0 9.005e-08 $&vhigh 9.8e-08 $&vhigh 9.805e-08 0 1.58e-07 0 " \
               "1.5805e-07 $&vhigh 1.66e-07 $&vhigh 1.6605e-07 0 ]" in block
        assert block[-2:] == ["tran 50p 166.000n 0 50p",
                              f"wrdata held{index}.txt v(xloops.cmpp)-v(xloops.cmpn) v(cmp_q) v(vdd)"]
    # trim -3 is 11101 in two's complement
    assert "rtrim0 trim0 vdd 50" in text and "rtrim1 trim1 0 50" in text and "rtrim4 trim4 vdd 50" in text
    assert "rtrim_half trim_half vdd 50" in text

    single = dll_loop.held_deck("header", "cells", ["top"], dll_loop.held_runs(HELD), hold, lead=30e-9)
    assert single.count("tran 50p 98.000n 0 50p") == 4
    phase_one = control_blocks(single)[1]
    assert "alter vchop pwl = [ 0 $&vhigh ]" in phase_one and "alter vhalf pwl = [ 0 0 ]" in phase_one

    characterisation = dll_loop.deck("header", "cells", ["top"], dll_loop.CODES, dll_loop.CODES[0])
    devices = [[line for line in deck.splitlines() if line.startswith("x")] for deck in (text, characterisation)]
    assert devices[0] == devices[1]


def test_held_timeline_after_a_lead_in():
    assert dll_loop.held_timeline(2, 60e-9, 30e-9) == (pytest.approx([30e-9, 98e-9]), pytest.approx([90e-9, 158e-9]))


def test_held_deck_refuses_mixed_transients():
    with pytest.raises(ValueError):
        dll_loop.held_deck("header", "cells", ["top"], [[(0, 0, (41, 1)), (1, 0, (40, 1))]], 60e-9)
    with pytest.raises(ValueError):
        dll_loop.held_deck("header", "cells", ["top"], [[(0, 0, (41, 1))] * 3], 60e-9)


@pytest.mark.parametrize("lead", [0.0, 30e-9])
def test_held_rows_read_each_strobe(lead):
    points = dll_loop.held_runs(SHARED)[0]
    hold = 40e-9
    _, strobes = dll_loop.held_timeline(2, hold, lead)
    t = np.linspace(0, strobes[-1] + 8e-9, 20001)
    answers = [1, 0]
    inputs = [2e-3, -1e-3]
    q = np.zeros(t.size)
    vin = np.zeros(t.size)
    for strobe, answer, value in zip(strobes, answers, inputs):
        q[t > strobe + 2e-9] = 1.8 * answer
        vin[t > strobe - 30e-9] = value
    rows = dll_loop.held_rows(points, hold, t, vin, q, np.full(t.size, 1.8), lead=lead)
    assert [row["q"] for row in rows] == answers
    assert [row["input_v"] for row in rows] == pytest.approx(inputs)
    assert [(row["phase"], row["side"], row["code"], row["half"]) for row in rows] == [(0, 0, 41, 1), (1, 0, 41, 1)]
    short = t < strobes[-1]
    with pytest.raises(dll_loop.BenchError):
        dll_loop.held_rows(points, hold, t[short], vin[short], q[short], np.full(short.sum(), 1.8), lead=lead)


def fake_ngspice(fail_on_klu, fail_always=False):
    """Stands in for ngspice: writes each held wave, or a log with a failed first time point."""
    calls = []

    def run(command, cwd):
        deck = (pathlib.Path(cwd) / command[2]).read_text()
        calls.append(dll_loop.KLU_CARD in deck)
        log = pathlib.Path(cwd) / command[4]
        if fail_always or (fail_on_klu and calls[-1]):
            log.write_text("doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node dcc3\n"
                           "tran simulation(s) aborted\n")
            return subprocess.CompletedProcess(command, 0)
        log.write_text("Error: -1505.27 out of range for cosh\n")
        for name in re.findall(r"^wrdata (\S+)", deck, re.M):
            (pathlib.Path(cwd) / name).write_text("".join(f"{k * 1e-9:.6e} {k * 1e-3:.6e} 0 1.8\n"
                                                          for k in range(3)))
        return subprocess.CompletedProcess(command, 0)
    return run, calls


def test_a_deck_that_fails_on_klu_runs_again_on_the_default_solver(tmp_path, monkeypatch):
    runs = dll_loop.held_runs(SHARED)
    text = dll_loop.held_deck("header", "cells", ["top"], runs, 60e-9, lead=30e-9)
    stems = {index: f"held{index}" for index in range(len(runs))}
    run, calls = fake_ngspice(fail_on_klu=True)
    monkeypatch.setattr(dll_loop.subprocess, "run", run)
    waves, _ = dll_loop.run(tmp_path, "held", text, list(stems), stems=stems)
    assert calls == [True, False]
    assert waves[1][1] == pytest.approx([0, 1e-3, 2e-3])
    assert dll_loop.KLU_CARD not in (tmp_path / "held.sp").read_text()
    assert "aborted" in (tmp_path / "held_klu.log").read_text()

    run, calls = fake_ngspice(fail_on_klu=False)
    monkeypatch.setattr(dll_loop.subprocess, "run", run)
    dll_loop.run(tmp_path, "held", text, list(stems), stems=stems)
    assert calls == [True]


def test_a_deck_that_fails_on_both_solvers_fails(tmp_path, monkeypatch):
    text = dll_loop.deck("header", "cells", ["top"], dll_loop.CODES, dll_loop.CODES[0])
    run, calls = fake_ngspice(fail_on_klu=True, fail_always=True)
    monkeypatch.setattr(dll_loop.subprocess, "run", run)
    with pytest.raises(dll_loop.BenchError):
        dll_loop.run(tmp_path, "dll_loop", text, dll_loop.CODES)
    assert calls == [True, False]


def test_failures_in_a_log():
    assert dll_loop.failures("Error: -1505.27 out of range for cosh\nNote: Dynamic gmin stepping completed\n") == []
    assert len(dll_loop.failures("Error: no such vector v(cmp_q)\n")) == 1
    assert len(dll_loop.failures("doAnalyses: TRAN:  Timestep too small; initial timepoint\n"
                                 "tran simulation(s) aborted\n")) == 2
