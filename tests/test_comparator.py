import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import comparator  # noqa: E402

STEP = 0.5e-3
HALF_STEP = 0.24e-3


def log_text(**changes):
    """A run's log with thresholds for an offset of +0.9 mV, a step of 0.5 mV and a half step of
    0.24 mV."""
    values = {
        "vdd": 1.8, "trim_code": 1, "trim_half": 1,
        "current_cmp": 56e-6, "current_mux": 1e-9,
        "threshold_zero": -0.9e-3, "threshold_low": -0.9e-3 - 16 * STEP, "threshold_high": -0.9e-3 + 15 * STEP,
        "threshold_half": -0.9e-3 + HALF_STEP,
        "threshold_duty": -0.95e-3, "threshold_swapped": -0.86e-3, "threshold_trimmed": -0.02e-3,
    }
    values.update({name + "_edge": -0.3e-3 for name in comparator.SEARCHES})
    values.update(changes)
    lines = ["Circuit: comparator through its input mux", "Doing analysis at TEMP = 25.000000"]
    lines += [f"result {name} = {value}" for name, value in values.items() if value is not None]
    return "\n".join(lines) + "\n"


DELAYS = (2.5e-9, 2.7e-9)


def test_known_offset_and_step():
    result = comparator.figures(comparator.parse(log_text()), DELAYS)
    assert result["offset_mv"] == pytest.approx(0.9, abs=1e-9)
    assert result["trim_step_mv"] == pytest.approx(0.5, abs=1e-9)
    assert result["trim_half_step_mv"] == pytest.approx(0.24, abs=1e-9)
    assert result["trim_midscale_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["residual_mv"] == pytest.approx(0.02, abs=1e-9)
    assert (result["trim_code"], result["trim_half"]) == (1, 1)
    assert result["duty_offset_mv"] == pytest.approx(0.95, abs=1e-9)
    assert result["swapped_offset_mv"] == pytest.approx(0.86, abs=1e-9)
    assert result["path_spread_mv"] == pytest.approx(0.09, abs=1e-9)
    assert result["comparator_ua"] == pytest.approx(56.0)


def test_trim_figures_need_only_the_trim_thresholds():
    names = ["vdd"] + [name + end for name in comparator.TRIM_SEARCHES for end in ("", "_edge")]
    trim_only = "\n".join(line for line in log_text().splitlines()
                          if not line.startswith("result") or line.split()[1] in names)
    with pytest.raises(comparator.SimulationError, match="gave no"):
        comparator.parse(trim_only)
    result = comparator.trim_figures(comparator.parse(trim_only, full=False))
    assert set(result) == {"offset_mv", "trim_step_mv", "trim_half_step_mv", "trim_midscale_error_mv"}
    assert result["trim_half_step_mv"] == pytest.approx(0.24, abs=1e-9)
    with pytest.raises(comparator.SimulationError, match="edge"):
        comparator.trim_figures(comparator.parse(log_text(threshold_half_edge=0.0), full=False))


def test_characterise_carries_the_half_step_and_the_decision_time(tmp_path, monkeypatch):
    def measured(header, netlist, work_dir, common_mode, full):
        assert not full
        return {"offset_mv": 0.9, "trim_step_mv": 0.5, "trim_half_step_mv": 0.24, "trim_midscale_error_mv": 0.0,
                "decision_ns": 1.6204318}

    monkeypatch.setattr(comparator, "measure", measured)
    plant = comparator.characterise("header", "netlist", tmp_path)
    assert plant.offset_v == pytest.approx(0.9e-3)
    assert plant.trim_step_v == pytest.approx(0.5e-3)
    assert plant.half_step_v == pytest.approx(0.24e-3)
    # rounded to the training simulator's 1 ps step
    assert plant.delay_ns == 1.62


def test_step_sign_follows_the_trim_ends():
    swapped = log_text(threshold_low=-0.9e-3 + 15 * STEP, threshold_high=-0.9e-3 - 16 * STEP)
    assert comparator.figures(comparator.parse(swapped), DELAYS)["trim_step_mv"] < 0


def test_path_spread_in_both_orders():
    for duty, swapped in ((-0.7e-3, -1.1e-3), (-1.1e-3, -0.7e-3)):
        result = comparator.figures(comparator.parse(log_text(threshold_duty=duty, threshold_swapped=swapped)), DELAYS)
        assert result["path_spread_mv"] == pytest.approx(0.4, abs=1e-9)


def test_decision_time_is_the_slower_edge_in_both_orders():
    slow_rise = comparator.figures(comparator.parse(log_text()), (3.9e-9, 2.1e-9))
    slow_fall = comparator.figures(comparator.parse(log_text()), (2.1e-9, 3.9e-9))
    assert slow_rise["decision_ns"] == pytest.approx(3.9)
    assert slow_fall["decision_ns"] == pytest.approx(3.9)


def timing_wave(rise, fall, first=0, edges=(True, False), vdd=1.8, period=56e-9):
    """clk and q of the timing run: strobes at 0.5 ns and period apart, 50 ps edges on clk, 100 ps
    on q, which leaves the first strobe at first and then takes each of edges rise or fall after
    the next two strobes."""
    t = np.arange(0, 0.5e-9 + 2 * period + 10e-9, 5e-12)
    clk = np.zeros(t.size)
    starts = [0.5e-9 + k * period for k in range(3)]
    for start in starts:
        clk += vdd * np.clip((t - start) / 50e-12, 0, 1) * np.clip((start + 7.95e-9 + 50e-12 - t) / 50e-12, 0, 1)
    q = np.full(t.size, vdd * first)
    level = first
    for start, delay, rising in zip(starts[1:], (rise, fall), edges):
        if rising is None:
            continue
        target = 1 if rising else 0
        # a half-supply crossing exactly delay after the strobe's own
        middle = start + 25e-12 + delay
        ramp = np.clip((t - middle) / 100e-12 + 0.5, 0, 1)
        q = np.where(t > middle - 50e-12, vdd * (level + (target - level) * ramp), q)
        level = target
    return t, clk, q


@pytest.mark.parametrize("rise, fall", [(1.3e-9, 1.7e-9), (1.7e-9, 1.3e-9)])
def test_decision_delays_of_a_known_wave(rise, fall):
    t, clk, q = timing_wave(rise, fall)
    measured = comparator.decision_delays(t, clk, q, 1.8)
    assert measured == pytest.approx((rise, fall), abs=2e-12)


@pytest.mark.parametrize("first, edges, match", [
    (0, (True, None), "falling"),
    (0, (None, False), "rising"),
    (0, (False, True), "rising"),
    (1, (None, False), "first timing strobe"),
])
def test_a_missing_or_swapped_edge_fails(first, edges, match):
    t, clk, q = timing_wave(1.5e-9, 1.5e-9, first=first, edges=edges)
    with pytest.raises(comparator.SimulationError, match=match):
        comparator.decision_delays(t, clk, q, 1.8)


def test_an_edge_after_the_strobe_or_a_missing_strobe_fails():
    t, clk, q = timing_wave(1.5e-9, 8.5e-9)
    with pytest.raises(comparator.SimulationError, match="falling"):
        comparator.decision_delays(t, clk, q, 1.8)
    t, clk, q = timing_wave(1.5e-9, 1.5e-9)
    with pytest.raises(comparator.SimulationError, match="2 strobes"):
        comparator.decision_delays(t, np.where(t > 100e-9, 0.0, clk), q, 1.8)
    with pytest.raises(comparator.SimulationError):
        comparator.decision_delays([], [], [], 1.8)


def test_the_timing_file_is_read_and_must_exist(tmp_path):
    t, clk, q = timing_wave(1.4e-9, 1.6e-9)
    with pytest.raises(comparator.SimulationError, match="wrote no"):
        comparator.read_delays(tmp_path, 1.8)
    np.savetxt(tmp_path / comparator.TIMING_FILE, np.column_stack((t, clk, q)))
    assert comparator.read_delays(tmp_path, 1.8) == pytest.approx((1.4e-9, 1.6e-9), abs=2e-12)
    (tmp_path / comparator.TIMING_FILE).write_text("0 0 0\n1e-9 garbled 0\n")
    with pytest.raises(comparator.SimulationError):
        comparator.read_delays(tmp_path, 1.8)


def test_trim_bits_are_twos_complement():
    def applied(code):
        return [int(eval(comparator.bit_expression("code", k), {"floor": math.floor, "code": code}))
                for k in range(5)]

    assert applied(0) == [0, 0, 0, 0, 0]
    assert applied(-1) == [1, 1, 1, 1, 1]
    assert applied(-16) == [0, 0, 0, 0, 1]
    assert applied(15) == [1, 1, 1, 1, 0]
    assert applied(5) == [1, 0, 1, 0, 0]


@pytest.mark.parametrize("log", [
    log_text(threshold_trimmed=None),
    log_text(current_cmp="nan_text"),
    log_text() + "Error: measure  i_cmp  avg : out of interval\n",
    log_text() + " meas tran i_mux avg i(vvdd_mux) failed!\n",
    "",
])
def test_missing_or_garbled_results_fail(log):
    with pytest.raises(comparator.SimulationError):
        comparator.figures(comparator.parse(log), DELAYS)


def test_search_at_its_span_edge_fails():
    with pytest.raises(comparator.SimulationError, match="edge"):
        comparator.figures(comparator.parse(log_text(threshold_zero_edge=0.0)), DELAYS)


def test_missing_header_fails_with_a_clear_error(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches/comparator.py")], cwd=tmp_path,
                         env={**os.environ, "SIGNOFF_HEADER": str(tmp_path / "none.spice"),
                              "SIGNOFF_NETLIST": str(tmp_path / "none_cells.spice"), "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "comparator:" in run.stderr


def test_a_known_input_shift_reads_as_offset(tmp_path):
    """On transistors at typical: 2 mV added to dllp must read as an offset near +2 mV."""
    header = ROOT / "build/corners/tt_025C_1v80.spice"
    if not header.exists():
        subprocess.run([sys.executable, str(ROOT / "tools/corner_header.py"), str(header.parent)], check=True)
    assert shutil.which("ngspice"), "ngspice is needed for the transistor-level case"
    netlist = comparator.design_netlist(tmp_path)
    result = comparator.measure(header, netlist, tmp_path, input_shift=2e-3)
    assert result["offset_mv"] == pytest.approx(2.0, abs=0.1)
    assert 0.45 < result["trim_step_mv"] < 0.55
    assert result["trim_half_step_mv"] == pytest.approx(result["trim_step_mv"] / 2, rel=0.1)
    # the search runs with the inputs shorted, so the shift stays in the residual read through dllp
    assert 0 <= result["residual_mv"] - 2.0 <= result["trim_half_step_mv"] + 0.01


def test_spread_takes_the_worst_in_both_orders():
    first = {"offset_mv": 1.0, "residual_mv": 0.10, "trim_step_mv": 0.20, "trim_half_step_mv": 0.11,
             "decision_ns": 3.0, "comparator_ua": 50.0, "path_spread_mv": 0.01}
    second = {"offset_mv": -1.0, "residual_mv": -0.25, "trim_step_mv": 0.25, "trim_half_step_mv": 0.12,
              "decision_ns": 2.0, "comparator_ua": 60.0, "path_spread_mv": 0.03}
    for results in ([first, second], [second, first]):
        summary = comparator.spread(results)
        assert summary["offset_sigma_mv"] == pytest.approx(2 ** 0.5)
        assert summary["offset_mean_mv"] == pytest.approx(0.0)
        assert summary["residual_max_mv"] == pytest.approx(0.25)
        assert summary["path_spread_max_mv"] == pytest.approx(0.03)
        assert summary["trim_step_min_mv"] == pytest.approx(0.20)
        assert summary["trim_step_max_mv"] == pytest.approx(0.25)
        assert summary["trim_half_step_min_mv"] == pytest.approx(0.11)
        assert summary["trim_half_step_max_mv"] == pytest.approx(0.12)
        assert summary["decision_max_ns"] == pytest.approx(3.0)
        assert summary["comparator_max_ua"] == pytest.approx(60.0)
