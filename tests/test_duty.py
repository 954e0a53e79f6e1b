"""Measurements of the duty bench on signals with known answers."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import duty  # noqa: E402
import duty_loop  # noqa: E402
from dewtap.loops import Loop  # noqa: E402


def square(high, period=1e-9, cycles=6, step=1e-12, edge=20e-12, delay=100e-12):
    """Trapezoid clock from 0 to 1 whose half-level crossings are high apart."""
    t = np.arange(0, cycles * period, step)
    phase = np.mod(t - delay + edge, period) - edge
    rise = np.clip(phase / edge + 0.5, 0, 1)
    fall = np.clip((phase - high) / edge + 0.5, 0, 1)
    return t, rise - fall


def pattern(even, odd, count=16, step=1e-12, edge=30e-12, swing=0.2):
    """1010 pattern whose crossing intervals alternate between even and odd."""
    edges = np.cumsum([even if k % 2 == 0 else odd for k in range(count)])
    t = np.arange(0, edges[-1] + 1e-9, step)
    v = np.full(t.size, -swing)
    for k, at in enumerate(edges):
        v += (2 * swing if k % 2 == 0 else -2 * swing) * np.clip((t - at) / edge + 0.5, 0, 1)
    return t, v


def test_high_time_of_a_known_clock():
    t, v = square(455e-12)
    assert duty_loop.high_time(t, v, 0.5, 2e-9, 3e-9) == pytest.approx(455e-12, abs=0.1e-12)


def test_high_time_is_not_the_low_time():
    t, v = square(400e-12)
    assert duty_loop.high_time(t, v, 0.5, 2e-9, 3e-9) == pytest.approx(400e-12, abs=0.1e-12)


def test_high_time_without_an_edge_fails():
    t = np.linspace(0, 3e-9, 301)
    with pytest.raises(duty_loop.BenchError):
        duty_loop.high_time(t, np.zeros_like(t), 0.5, 1e-9, 2e-9)


def test_steps_take_neighbouring_codes_only():
    codes = (0, 1, 7, 8, 31)
    highs = [400e-12, 404e-12, 430e-12, 433.5e-12, 520e-12]
    assert duty_loop.steps(codes, highs) == [(0, pytest.approx(4e-12)), (7, pytest.approx(3.5e-12))]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_step_in_either_order(order):
    pairs = [(0, 400e-12, 404.5e-12), (15, 460e-12, 463e-12)][::order]
    codes = tuple(c for code, _, _ in pairs for c in (code, code + 1))
    highs = [h for _, low, high in pairs for h in (low, high)]
    found = duty_loop.steps(codes, highs)
    assert max(step for _, step in found) == pytest.approx(4.5e-12)
    assert min(step for _, step in found) == pytest.approx(3e-12)


def test_steps_need_a_pair():
    with pytest.raises(ValueError):
        duty_loop.steps((0, 8, 31), [1e-12, 2e-12, 3e-12])


@pytest.mark.parametrize("even, odd", [(520e-12, 480e-12), (480e-12, 520e-12)])
def test_ui_mismatch_of_a_known_pattern(even, odd):
    t, v = pattern(even, odd)
    assert duty.ui_mismatch(t, v, 0, t[-1], count=8) == pytest.approx(40e-12, abs=0.2e-12)


def test_ui_mismatch_of_an_even_pattern_is_zero():
    t, v = pattern(500e-12, 500e-12)
    assert duty.ui_mismatch(t, v, 0, t[-1], count=8) == pytest.approx(0, abs=0.2e-12)


def test_ui_mismatch_needs_enough_crossings():
    t, v = pattern(500e-12, 500e-12, count=4)
    with pytest.raises(duty.BenchError):
        duty.ui_mismatch(t, v, 0, t[-1], count=8)


def test_ui_mismatch_refuses_a_pattern_that_is_not_1010():
    t, v = pattern(1000e-12, 500e-12)
    with pytest.raises(duty.BenchError):
        duty.ui_mismatch(t, v, 0, t[-1], count=8)


def test_ui_mismatch_counts_both_halves_alike():
    t, v = pattern(500e-12, 500e-12)
    with pytest.raises(ValueError):
        duty.ui_mismatch(t, v, 0, t[-1], count=7)


def settled_sweep_clock(level_p, level_n, vdd=1.8, step=1e-12):
    """A clock record whose outputs hold still and whose sense already sat at its settled values."""
    size = int(round(duty_loop.PERIOD / step))
    clock = {"p": np.full(size, level_p), "n": np.full(size, level_n), "step": step, "vdd": vdd, "scale": 1.0}
    mid_p, out_p = duty_loop.sense_dc(level_n, vdd)
    mid_n, out_n = duty_loop.sense_dc(level_p, vdd)
    clock["sweep_sense"] = {"midp": (mid_p, mid_p), "midn": (mid_n, mid_n), "outp": (out_p, out_p),
                            "outn": (out_n, out_n)}
    return clock


def test_sense_periodic_of_a_still_clock_is_its_dc():
    wave = np.full(1000, 1.05)
    assert duty_loop.sense_periodic(wave, 1e-12, 1.8) == pytest.approx(duty_loop.sense_dc(1.05, 1.8), abs=1e-6)


def test_sense_periodic_reads_the_mean_of_a_square_clock():
    t, v = square(500e-12, cycles=1)
    wave = 0.7 + 0.6 * v
    mid, out = duty_loop.sense_periodic(wave, 1e-12, 1.8)
    mid_dc, out_dc = duty_loop.sense_dc(float(np.mean(wave)), 1.8)
    assert out == pytest.approx(out_dc, abs=0.5e-3)
    # the first node still carries the ripple of its 12 ns section
    assert abs(mid - mid_dc) < 15e-3


def test_sense_start_of_a_settled_sweep_is_unchanged():
    clock = settled_sweep_clock(1.10, 1.00)
    start = duty_loop.sense_start(clock)
    for node, (begin, _) in clock["sweep_sense"].items():
        assert start[node] == pytest.approx(begin, abs=1e-6)


def test_sense_start_follows_ckn_on_outp():
    start = duty_loop.sense_start(settled_sweep_clock(1.00, 1.10))
    assert start["outp"] > start["outn"]
    assert start["midp"] > start["midn"]


def test_sense_start_takes_back_the_sweep_lag():
    clock = settled_sweep_clock(1.05, 1.05)
    settled = clock["sweep_sense"]["outp"][0]
    # the sweep started 10 mV low on outp and had not caught up at the settled period
    clock["sweep_sense"]["outp"] = (settled - 10e-3, settled - 8e-3)
    start = duty_loop.sense_start(clock)
    assert settled - 10e-3 < start["outp"] < settled + 2e-3


def test_settled_clock_takes_out_the_pull_of_an_unsettled_sense():
    t = np.arange(0, duty_loop.SWEEP_STOP + 1e-12, 1e-12)
    flat = np.full(t.size, 1.0)
    mid_settled = duty_loop.sense_dc(1.0, 1.8)[0]
    settled = duty_loop.settled_clock(t, flat, flat, np.full(t.size, mid_settled), np.full(t.size, mid_settled), 1.8)
    assert settled["p"] == pytest.approx(np.full(settled["p"].size, 1.0), abs=1e-6)
    # a sense node held 0.1 V low drew current from the clock output, which is moved back up
    pulled = duty_loop.settled_clock(t, flat, flat, np.full(t.size, mid_settled - 0.1),
                                     np.full(t.size, mid_settled), 1.8)
    assert pulled["n"][0] > 1.0
    assert pulled["p"][0] == pytest.approx(1.0, abs=1e-6)


def test_polarity_errors_count_wrong_signs():
    loop = Loop.chopped(codes=np.array([16.0, 31.0]), signal=np.array([10e-3, -5e-3]), path_v=0.0,
                        settle_ns=20.0)
    good = {(16, 0): 1, (16, 1): 0, (31, 0): 0, (31, 1): 1}
    result = {"codes": (16, 31), "decisions": good}
    assert duty_loop.polarity_errors(result, loop)[0] == 0
    swapped = {key: 1 - value for key, value in good.items()}
    assert duty_loop.polarity_errors({"codes": (16, 31), "decisions": swapped}, loop)[0] == 4


def test_polarity_errors_need_a_balance_inside():
    loop = Loop.chopped(codes=np.array([16.0, 31.0]), signal=np.array([10e-3, 5e-3]), path_v=0.0,
                        settle_ns=20.0)
    with pytest.raises(duty_loop.BenchError):
        duty_loop.polarity_errors({"codes": (16, 31), "decisions": {}}, loop)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(ValueError):
        duty_loop.measure.read_wave(tmp_path / "sweep.txt", 1)


def test_sense_scale_reads_a_slower_sense():
    step = 5e-12
    t = np.arange(0, 3e-9, step)
    clock = 1.0 + 0.3 * np.sign(np.sin(2 * np.pi * t / 1e-9))
    # first node of a sense 1.3 times slower than drawn, output held
    mid = np.empty_like(t)
    mid[0] = 0.9
    out = np.full(t.size, 1.0)
    for k in range(t.size - 1):
        rate = ((clock[k] - mid[k]) / duty_loop.SENSE_R1 - (mid[k] - out[k]) / duty_loop.SENSE_R2) / duty_loop.SENSE_C1
        mid[k + 1] = mid[k] + rate * step / 1.3
    assert duty_loop.sense_scale(t, [(clock, mid, out)]) == pytest.approx(1.3, rel=0.02)
