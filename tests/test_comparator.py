import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import comparator  # noqa: E402

STEP = 0.22e-3


def log_text(**changes):
    """A run's log with thresholds for an offset of +0.9 mV and a step of 0.22 mV."""
    values = {
        "vdd": 1.8, "trim_code": 4, "q_first": 0.0, "rise_delay": 2.5e-9, "fall_delay": 2.7e-9,
        "current_cmp": 56e-6, "current_mux": 1e-9,
        "threshold_zero": -0.9e-3, "threshold_low": -0.9e-3 - 16 * STEP, "threshold_high": -0.9e-3 + 15 * STEP,
        "threshold_duty": -0.95e-3, "threshold_swapped": -0.86e-3, "threshold_trimmed": -0.02e-3,
    }
    values.update({name + "_edge": -0.3e-3 for name in comparator.SEARCHES})
    values.update(changes)
    lines = ["Circuit: comparator through its input mux", "Doing analysis at TEMP = 25.000000"]
    lines += [f"result {name} = {value}" for name, value in values.items() if value is not None]
    return "\n".join(lines) + "\n"


def test_known_offset_and_step():
    result = comparator.figures(comparator.parse(log_text()))
    assert result["offset_mv"] == pytest.approx(0.9, abs=1e-9)
    assert result["trim_step_mv"] == pytest.approx(0.22, abs=1e-9)
    assert result["trim_midscale_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["residual_mv"] == pytest.approx(0.02, abs=1e-9)
    assert result["trim_code"] == 4
    assert result["duty_offset_mv"] == pytest.approx(0.95, abs=1e-9)
    assert result["swapped_offset_mv"] == pytest.approx(0.86, abs=1e-9)
    assert result["path_spread_mv"] == pytest.approx(0.09, abs=1e-9)
    assert result["comparator_ua"] == pytest.approx(56.0)


def test_step_sign_follows_the_trim_ends():
    swapped = log_text(threshold_low=-0.9e-3 + 15 * STEP, threshold_high=-0.9e-3 - 16 * STEP)
    assert comparator.figures(comparator.parse(swapped))["trim_step_mv"] < 0


def test_path_spread_in_both_orders():
    for duty, swapped in ((-0.7e-3, -1.1e-3), (-1.1e-3, -0.7e-3)):
        result = comparator.figures(comparator.parse(log_text(threshold_duty=duty, threshold_swapped=swapped)))
        assert result["path_spread_mv"] == pytest.approx(0.4, abs=1e-9)


def test_decision_time_is_the_slower_edge_in_both_orders():
    slow_rise = comparator.figures(comparator.parse(log_text(rise_delay=3.9e-9, fall_delay=2.1e-9)))
    slow_fall = comparator.figures(comparator.parse(log_text(rise_delay=2.1e-9, fall_delay=3.9e-9)))
    assert slow_rise["decision_ns"] == pytest.approx(3.9)
    assert slow_fall["decision_ns"] == pytest.approx(3.9)


def test_trim_bits_are_twos_complement():
    assert comparator.bits(0) == [0, 0, 0, 0, 0]
    assert comparator.bits(-1) == [1, 1, 1, 1, 1]
    assert comparator.bits(-16) == [0, 0, 0, 0, 1]
    assert comparator.bits(15) == [1, 1, 1, 1, 0]
    with pytest.raises(ValueError):
        comparator.bits(16)


@pytest.mark.parametrize("log", [
    log_text(threshold_trimmed=None),
    log_text(rise_delay="nan_text"),
    log_text() + "Error: measure  t_q_rise  when(WHEN) : out of interval\n",
    log_text() + " meas tran t_q_fall when v(q)=vmid fall=1 failed!\n",
    "",
])
def test_missing_or_garbled_results_fail(log):
    with pytest.raises(comparator.SimulationError):
        comparator.figures(comparator.parse(log))


def test_search_at_its_span_edge_fails():
    with pytest.raises(comparator.SimulationError, match="edge"):
        comparator.figures(comparator.parse(log_text(threshold_zero_edge=0.0)))


def test_unresolved_first_strobe_fails():
    with pytest.raises(comparator.SimulationError, match="first timing strobe"):
        comparator.figures(comparator.parse(log_text(q_first=1.8)))


def test_delay_outside_the_strobe_fails():
    with pytest.raises(comparator.SimulationError, match="inside the strobe"):
        comparator.figures(comparator.parse(log_text(fall_delay=9e-9)))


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
    assert 0.15 < result["trim_step_mv"] < 0.3


def test_spread_takes_the_worst_in_both_orders():
    first = {"offset_mv": 1.0, "residual_mv": 0.10, "trim_step_mv": 0.20, "decision_ns": 3.0, "comparator_ua": 50.0}
    second = {"offset_mv": -1.0, "residual_mv": -0.25, "trim_step_mv": 0.25, "decision_ns": 2.0, "comparator_ua": 60.0}
    for results in ([first, second], [second, first]):
        summary = comparator.spread(results)
        assert summary["offset_sigma_mv"] == pytest.approx(2 ** 0.5)
        assert summary["offset_mean_mv"] == pytest.approx(0.0)
        assert summary["residual_max_mv"] == pytest.approx(0.25)
        assert summary["trim_step_min_mv"] == pytest.approx(0.20)
        assert summary["trim_step_max_mv"] == pytest.approx(0.25)
        assert summary["decision_max_ns"] == pytest.approx(3.0)
        assert summary["comparator_max_ua"] == pytest.approx(60.0)
