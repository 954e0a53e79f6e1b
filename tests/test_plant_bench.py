import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import plant  # noqa: E402


def test_the_worst_error_keeps_its_sign_in_either_order():
    assert plant.worst([0.2, -0.7], "x") == -0.7
    assert plant.worst([-0.7, 0.2], "x") == -0.7
    assert plant.worst([0.3, 1.1], "x") == 1.1
    assert plant.worst([1.1, 0.3], "x") == 1.1


def test_a_phase_without_a_balance_fails():
    with pytest.raises(plant.BenchError):
        plant.worst([0.1, None], "duty loop")
    with pytest.raises(plant.BenchError):
        plant.worst([], "duty loop")


def test_the_applied_code_is_the_nearest_half_step_inside_the_range():
    assert plant.applied_code(33.2, 63) == (33, 0)
    assert plant.applied_code(33.3, 63) == (33, 1)
    assert plant.applied_code(33.8, 63) == (34, 0)
    assert plant.applied_code(-2.0, 63) == (0, 0)
    assert plant.applied_code(70.0, 63) == (63, 0)


def delay_found(first, second):
    return {"balance_error_0": first, "balance_error_1": second, "balance_error": -0.25,
            "curve_error_max_mv": 1.5, "plant_balance": 33.0, "transistor_balance": 33.25,
            "plant_cpu_seconds": 50.0, "transistor_cpu_seconds": 150.0}


def test_delay_figures_take_the_larger_phase_error():
    assert plant.delay_figures(delay_found(0.4, -1.3))["dll_balance_error_codes"] == 1.3
    assert plant.delay_figures(delay_found(-1.3, 0.4))["dll_balance_error_codes"] == 1.3
    figures = plant.delay_figures(delay_found(0.4, -1.3))
    assert figures["dll_chopped_balance_error_codes"] == 0.25
    assert figures["dll_transistor_balance"] == 33.25


def duty_found(model_errors, bench_errors):
    def part(errors):
        return {"balance": {0: (27.0, 27.0 - errors[0]), 1: (26.0, 26.0 - errors[1])},
                "balance_error": {0: errors[0], 1: errors[1]}, "volts_error_max": 2e-3}

    return {"model": part(model_errors), "bench": part(bench_errors),
            "cpu": {"sweep": 100.0, "loop": 80.0, "bench": 10.0, "model": 40.0}}


def test_duty_figures_judge_each_plant_on_its_own_worst_phase():
    figures = plant.duty_figures(duty_found((0.2, -0.9), (0.6, 0.1)))
    assert figures["dcc_model_balance_error_codes"] == pytest.approx(0.9)
    assert figures["dcc_bench_balance_error_codes"] == pytest.approx(0.6)
    assert figures["dcc_model_curve_error_mv"] == pytest.approx(2.0)
    assert figures["dcc_transistor_balance_1"] == pytest.approx(26.9)
    assert figures["dcc_model_cpu_seconds"] == 40.0


def test_a_duty_phase_outside_the_codes_fails():
    found = duty_found((0.2, -0.9), (0.6, 0.1))
    found["model"]["balance_error"][1] = None
    with pytest.raises(plant.BenchError):
        plant.duty_figures(found)
