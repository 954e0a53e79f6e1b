"""Settling, wake time and load walk of the wake deck, on synthetic waves and a small netlist."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import pulses  # noqa: E402
import wake  # noqa: E402
from dewtap.training import TrainingResult  # noqa: E402

T_GOOD = 1e-6
TIME = np.linspace(0.0, 4e-6, 4001)


def rising(start, tau, final=100e-6):
    """Zero until start, then an exponential toward final."""
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-(TIME - start) / tau)))


def test_settled_wave_has_its_known_time():
    x = rising(1.2e-6, 50e-9)
    settled = wake.settle_time(TIME, x, T_GOOD, "ib_line", wake.CURRENT_FLOOR)
    assert settled == pytest.approx(200e-9 + 50e-9 * math.log(100), abs=1e-9)


def test_settling_before_supply_good_is_negative():
    x = rising(0.2e-6, 100e-9)
    settled = wake.settle_time(TIME, x, T_GOOD, "ib_clk", wake.CURRENT_FLOOR)
    assert settled == pytest.approx(-0.8e-6 + 100e-9 * math.log(100), abs=1e-9)


def test_sign_of_the_meter_does_not_matter():
    x = rising(1.2e-6, 50e-9)
    both = [wake.settle_time(TIME, sign * x, T_GOOD, "ib_line", wake.CURRENT_FLOOR)
            for sign in (1, -1)]
    assert both[0] == pytest.approx(both[1], abs=1e-12)


def test_wave_that_never_leaves_zero_fails():
    x = 1e-9 * np.ones_like(TIME)
    with pytest.raises(wake.NotStarted, match="ib_line never started"):
        wake.settle_time(TIME, x, T_GOOD, "ib_line", wake.CURRENT_FLOOR)


def test_overshoot_counts_its_last_entry():
    # in band from 0.99 us, out above 101 uA until it falls back through it at 1.8333 us
    points = ([0.0, 1e-6, 1.5e-6, 2e-6, 4e-6], [0.0, 100e-6, 103e-6, 100e-6, 100e-6])
    x = np.interp(TIME, *points)
    settled = wake.settle_time(TIME, x, T_GOOD, "ib_drv", wake.CURRENT_FLOOR)
    assert settled == pytest.approx(1.5e-6 + 0.5e-6 * 2 / 3 - T_GOOD, abs=1e-9)


def test_undershoot_counts_its_last_entry():
    points = ([0.0, 1e-6, 1.5e-6, 2e-6, 4e-6], [0.0, 100e-6, 97e-6, 100e-6, 100e-6])
    x = np.interp(TIME, *points)
    settled = wake.settle_time(TIME, x, T_GOOD, "ib_drv", wake.CURRENT_FLOOR)
    assert settled == pytest.approx(1.5e-6 + 0.5e-6 * 2 / 3 - T_GOOD, abs=1e-9)


def test_drift_cut_short_by_the_run_fails():
    x = 1.2 * (1 - np.exp(-TIME / 1e-6))
    with pytest.raises(wake.NotStarted, match="vtune had not settled"):
        wake.settle_time(TIME, x, T_GOOD, "vtune", wake.VTUNE_FLOOR)


def test_latest_output_in_either_order():
    assert wake.latest({"ib_clk": -5e-9, "ib_line": 40e-9}) == ("ib_line", 40e-9)
    assert wake.latest({"ib_line": 40e-9, "ib_clk": -5e-9}) == ("ib_line", 40e-9)


def test_settling_reads_every_wave():
    waves = {"ib_clk": rising(0.5e-6, 20e-9), "ib_line": rising(1.1e-6, 30e-9),
             "vtune": rising(0.6e-6, 40e-9, final=1.3)}
    settled, started = wake.settling(TIME, waves)
    assert wake.latest(settled)[0] == "ib_line"
    assert settled["ib_line"] == pytest.approx(100e-9 + 30e-9 * math.log(100), abs=1e-9)
    assert started["ib_line"] == pytest.approx(100e-9 + 30e-9 * math.log(2), abs=1.1e-9)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(pulses.BenchError):
        wake.read_waves(tmp_path / "wake.txt", ["ib_clk", "vtune"])


def test_garbled_wave_file_fails():
    with pytest.raises(pulses.BenchError):
        wake.read_waves(CASES / "wake_garbled.txt", ["ib_clk", "vtune"])


def test_wave_file_with_too_few_columns_fails(tmp_path):
    path = tmp_path / "wake.txt"
    np.savetxt(path, np.column_stack([TIME, rising(0.5e-6, 20e-9)]))
    with pytest.raises(pulses.BenchError):
        wake.read_waves(path, ["ib_clk", "vtune"])


def training(training_us=13.244):
    return TrainingResult(ready=True, flags=0, dll_code=33, dll_half=1, dcc_code=17, dcc_half=0,
                          trim=2, training_us=training_us, idle_return_us=9.4,
                          trace=[(0.32, "trim", 0, 0), (0.46, "trim", 0, 8)],
                          released_us=0.078, started_us=0.184)


def test_wake_is_reset_to_ready_when_the_bias_is_early():
    total, first, late = wake.wake_time(training(), -5e-9)
    assert first == pytest.approx(242e-9, abs=1e-12)
    assert late == 0
    assert total == pytest.approx((0.184 - 0.078 + 13.244) * 1e-6, abs=1e-12)


def test_late_bias_adds_its_lateness():
    total, first, late = wake.wake_time(training(), 400e-9)
    assert late == pytest.approx(158e-9, abs=1e-12)
    assert total == pytest.approx((13.35 + 0.158) * 1e-6, abs=1e-12)


def test_step_starts_are_first_decisions_after_reset():
    result = training()
    result.trace += [(0.9, "dll", 0, 32), (1.1, "dll", 1, 32), (7.2, "dcc", 0, 16)]
    starts = wake.step_starts(result)
    assert starts == pytest.approx({"trim": 0.242e-6, "dll": 0.822e-6, "dcc": 7.122e-6},
                                   abs=1e-12)


def test_training_without_a_loop_fails():
    with pytest.raises(pulses.BenchError, match="dcc, dll"):
        wake.step_starts(training())


def test_training_without_ready_has_no_wake():
    with pytest.raises(pulses.BenchError):
        wake.wake_time(training(float("nan")), 0.0)


@pytest.fixture
def small_lane():
    return wake.top_level((CASES / "wake_lane.spice").read_text())


def test_load_keeps_diode_gates_and_filtered_gates(small_lane):
    lines = wake.load_lines(small_lane, "ib_a", "load_a")
    by_name = {line.split()[0]: line.split() for line in lines}
    assert by_name["xxuse_xdiode"][1:6] == ["load_a", "load_a", "0", "0",
                                            "sky130_fd_pr__nfet_01v8"]
    assert by_name["xxuse_xtail"][1:5] == ["vdd", "load_a", "0", "0"]
    assert "m=12" in by_name["xxuse_xtail"]
    assert by_name["xxuse_xfilter"][1:4] == ["load_a", "load_a_1", "0"]
    assert by_name["xxuse_xcap"][1:3] == ["load_a_1", "0"]
    assert by_name["xxuse_xslow"][1:5] == ["vdd", "load_a_1", "0", "0"]
    assert not any("cap_var" in line or "xwell" in line for line in lines)


def test_tuning_line_load_is_its_wiring(small_lane):
    lines = wake.load_lines(small_lane, "vtune", "vtune", through_resistors=False)
    assert sorted(line.split()[-1] for line in lines) == ["1e-14", "4e-14"]


def test_varactor_on_a_load_fails(small_lane):
    with pytest.raises(pulses.BenchError, match="no load model"):
        wake.load_lines(small_lane, "vtune", "vtune", through_resistors=True)


def test_bias_outputs_follow_the_lane(small_lane):
    assert wake.bias_outputs(small_lane)["ib_a"] == "ib_a"


def test_wiring_between_two_loaded_nets_is_written_once():
    lane = wake.top_level((CASES / "wake_lane_coupled.spice").read_text())
    carried = {"ib_a": "load_a", "vtune": "vtune"}
    written = set()
    lines = wake.load_lines(lane, "ib_a", "load_a", carried=carried, written=written)
    lines += wake.load_lines(lane, "vtune", "vtune", through_resistors=False, carried=carried,
                             written=written)
    couples = [line.split() for line in lines if line.startswith("ccw_couple")]
    assert couples == [["ccw_couple", "load_a", "vtune", "5e-15"]]
    assert len({line.split()[0] for line in lines}) == len(lines)
