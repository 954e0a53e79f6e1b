import math
import pickle

import numpy as np
import pytest

from dewtap.loops import Comparator, Loop, Plant

CODES = np.arange(0.0, 64.0, 0.5)
GAIN = 3e-3


def linear_loop(balance, path_v=0.0, settle_ns=30.0, codes=CODES):
    return Loop.chopped(codes, GAIN * (balance - codes), path_v, settle_ns)


def settled_plant(dll, dcc, comparator, dll_code=20.0, dcc_code=10.0, chop=0):
    plant = Plant(dll, dcc, comparator)
    plant.apply(0.0, dll_code, dcc_code, chop)
    return plant


# polarity per phase

def test_phase0_asks_for_a_higher_code_below_balance():
    loop = linear_loop(30.0)
    assert loop.v(29.0, 0) == pytest.approx(3e-3)
    assert loop.v(31.0, 0) == pytest.approx(-3e-3)


def test_phase1_is_swapped_but_path_offset_is_not():
    loop = linear_loop(30.0, path_v=1e-3)
    assert loop.v(29.0, 0) == pytest.approx(4e-3)
    assert loop.v(29.0, 1) == pytest.approx(-2e-3)


def test_path_offset_moves_the_phases_apart():
    loop = linear_loop(30.0, path_v=6e-3)
    assert loop.balance(0) == pytest.approx(32.0)
    assert loop.balance(1) == pytest.approx(28.0)
    assert loop.balance(0, offset_v=-6e-3) == pytest.approx(30.0)


def test_balance_outside_codes_is_none():
    assert linear_loop(70.0).balance(0) is None


def test_between_and_beyond_points():
    loop = Loop([0.0, 10.0, 20.0], ([10e-3, 0.0, -20e-3], [0.0, 0.0, 0.0]), 20.0)
    assert loop.v(5.0, 0) == pytest.approx(5e-3)
    assert loop.v(15.0, 0) == pytest.approx(-10e-3)
    assert loop.v(25.0, 0) == pytest.approx(-30e-3)
    assert loop.v(-2.0, 0) == pytest.approx(12e-3)


# comparator and trim

def test_trim_lowers_the_offset():
    comparator = Comparator(offset_v=1.5e-3, trim_step_v=0.5e-3)
    assert comparator.v_cmp(0) == pytest.approx(1.5e-3)
    assert comparator.v_cmp(2) == pytest.approx(0.5e-3)
    assert comparator.v_cmp(-4) == pytest.approx(3.5e-3)
    assert comparator.decide(0.0, 2) == 1
    assert comparator.decide(0.0, 4) == 0


def test_half_step_lowers_the_offset_by_half_a_step():
    comparator = Comparator(offset_v=1.2e-3, trim_step_v=0.5e-3)
    assert comparator.half_step_v == pytest.approx(0.25e-3)
    assert comparator.v_cmp(2, 1) == pytest.approx(-0.05e-3)
    assert comparator.decide(0.0, 2, 0) == 1
    assert comparator.decide(0.0, 2, 1) == 0
    measured = Comparator(offset_v=1.2e-3, trim_step_v=0.5e-3, half_step_v=0.24e-3)
    assert measured.v_cmp(2, 1) == pytest.approx(-0.04e-3)
    with pytest.raises(ValueError):
        comparator.v_cmp(0, 2)
    for half_step in (0.0, 0.5e-3, float("nan")):
        with pytest.raises(ValueError):
            Comparator(0.0, 0.5e-3, half_step_v=half_step)


def test_trim_outside_five_bits_raises():
    comparator = Comparator(0.0, 0.5e-3)
    comparator.v_cmp(-16)
    comparator.v_cmp(15)
    for trim in (16, -17, 1.5):
        with pytest.raises(ValueError):
            comparator.v_cmp(trim)


def test_zero_reads_only_the_comparator():
    plant = settled_plant(linear_loop(30.0), linear_loop(16.0), Comparator(1e-3, 0.5e-3))
    assert plant.decide(500.0, 0, 1, 1) == 1
    assert plant.decide(500.0, 0, 1, 3) == 0
    assert plant.decide(500.0, 0, 0, 3) == 1
    assert plant.decide(500.0, 0, 1, 1, 1) == 1
    assert plant.decide(500.0, 0, 1, 2, 1) == 0


def test_select_picks_the_loop():
    plant = settled_plant(linear_loop(30.0), linear_loop(5.0), Comparator(0.0, 0.5e-3))
    assert plant.decide(500.0, 0, 0, 0) == 1
    assert plant.decide(500.0, 1, 0, 0) == 0


def test_chop_swaps_the_dcc_decision_too():
    plant = settled_plant(linear_loop(30.0), linear_loop(16.0), Comparator(0.0, 0.5e-3), chop=1)
    plant.apply(0.0, 20.0, 10.0, 1)
    assert plant.decide(1000.0, 0, 0, 0) == 0
    assert plant.decide(1000.0, 1, 0, 0) == 0
    plant.apply(1000.0, 20.0, 10.0, 0)
    assert plant.decide(2000.0, 0, 0, 0) == 1
    assert plant.decide(2000.0, 1, 0, 0) == 1


# offset bank

def test_a_higher_bank_code_moves_the_balance_up():
    loop = Loop.chopped(CODES, GAIN * (20.0 - CODES), 0.0, 20.0, bank_step=1.1)
    assert loop.v(20.0, 0) == pytest.approx(0.0)
    assert loop.v(21.1, 0, bank=5) == pytest.approx(0.0)
    assert loop.v(16.7, 0, bank=1) == pytest.approx(0.0)
    assert loop.v(20.0, 0, bank=6) == pytest.approx(GAIN * 2.2)
    assert loop.v(20.0, 1, bank=6) == pytest.approx(-GAIN * 2.2)


def test_each_bank_code_can_carry_its_own_shift():
    shifts = [-24.4, -18.3, -12.2, -5.9, 0.0, 6.8, 13.4, 20.0] + [27.2] * 8
    loop = Loop.chopped(CODES, GAIN * (20.0 - CODES), 0.0, 20.0, bank_step=6.3, bank_shifts=shifts)
    assert loop.v(14.1, 0, bank=3) == pytest.approx(0.0)
    assert loop.v(26.8, 1, bank=5) == pytest.approx(0.0)
    assert loop.v(20.0, 0, bank=12) == pytest.approx(GAIN * 27.2)
    # the average step no longer sets the balance
    assert loop.v(20.0 - 6.3, 0, bank=3) == pytest.approx(GAIN * 0.4)


@pytest.mark.parametrize("shifts", [[0.0] * 15, [1.0] * 16, [-1.0, -0.5, 0.2, 0.1] + [0.0] * 12,
                                    [-4.0, -3.0, -2.0, -1.0, 0.0, float("nan")] + [1.0] * 10])
def test_bad_bank_shifts_raise(shifts):
    with pytest.raises(ValueError, match="bank_shifts"):
        Loop.chopped(CODES, GAIN * (20.0 - CODES), 0.0, 20.0, bank_shifts=shifts)


def test_bank_outside_four_bits_raises():
    loop = linear_loop(16.0)
    loop.v(16.0, 0, bank=0)
    loop.v(16.0, 0, bank=15)
    for bank in (-1, 16, 2.5, True):
        with pytest.raises(ValueError):
            loop.v(16.0, 0, bank=bank)


def test_bank_moves_the_duty_loop_alone():
    plant = settled_plant(linear_loop(30.0), linear_loop(16.0), Comparator(0.0, 0.5e-3), dll_code=30.0,
                          dcc_code=16.0)
    plant.apply(100.0, 30.0, 16.0, 0, dcc_bank=6)
    assert plant.filtered(1000.0, "dll") == pytest.approx(0.0)
    assert plant.filtered(1000.0, "dcc") == pytest.approx(GAIN * 2.0)
    assert plant.applied == (30.0, 16.0, 0, 6)
    with pytest.raises(ValueError):
        plant.apply(1100.0, 30.0, 16.0, 0, dcc_bank=16)


# settling

def test_filter_settles_with_the_loop_time_constant():
    tau = 30.0
    plant = settled_plant(linear_loop(30.0, settle_ns=tau), linear_loop(16.0), Comparator(0.0, 0.5e-3),
                          dll_code=20.0)
    plant.apply(100.0, 40.0, 10.0, 0)
    start = GAIN * 10.0
    end = -GAIN * 10.0
    assert plant.filtered(100.0 + tau, "dll") == pytest.approx(end + (start - end) * math.exp(-1.0))
    assert plant.filtered(100.0 + 5 * tau, "dll") == pytest.approx(end + (start - end) * math.exp(-5.0))


def test_too_early_a_strobe_reads_the_old_side():
    plant = settled_plant(linear_loop(30.0, settle_ns=40.0), linear_loop(16.0), Comparator(0.0, 0.5e-3),
                          dll_code=20.0)
    plant.apply(100.0, 32.0, 10.0, 0)
    assert plant.decide(110.0, 0, 0, 0) == 1
    assert plant.decide(400.0, 0, 0, 0) == 0


def test_chop_change_settles_as_well():
    plant = settled_plant(linear_loop(30.0, settle_ns=20.0), linear_loop(16.0), Comparator(0.0, 0.5e-3),
                          dll_code=28.0)
    plant.apply(100.0, 28.0, 10.0, 1)
    assert plant.filtered(100.0, "dll") == pytest.approx(6e-3)
    assert plant.filtered(120.0, "dll") == pytest.approx(-6e-3 + 12e-3 * math.exp(-1.0))


def test_drift_moves_the_target_and_keeps_the_filter():
    plant = settled_plant(linear_loop(30.0), linear_loop(16.0, settle_ns=20.0), Comparator(0.0, 0.5e-3),
                          dcc_code=16.0)
    plant.drift(100.0, dcc=linear_loop(11.0, settle_ns=20.0))
    assert plant.filtered(100.0, "dcc") == pytest.approx(0.0)
    assert plant.filtered(300.0, "dcc") == pytest.approx(-15e-3, rel=1e-3)


def test_time_running_backward_raises():
    plant = settled_plant(linear_loop(30.0), linear_loop(16.0), Comparator(0.0, 0.5e-3))
    plant.apply(100.0, 20.0, 10.0, 0)
    with pytest.raises(ValueError):
        plant.decide(50.0, 0, 0, 0)


# garbled input

@pytest.mark.parametrize("codes, volts, settle_ns", [
    ([0.0], ([0.0], [0.0]), 20.0),
    ([0.0, 1.0, 1.0], ([0.0] * 3, [0.0] * 3), 20.0),
    ([2.0, 1.0], ([0.0] * 2, [0.0] * 2), 20.0),
    ([0.0, 1.0], ([0.0, 1.0],), 20.0),
    ([0.0, 1.0], ([0.0, 1.0], [0.0]), 20.0),
    ([0.0, 1.0], ([0.0, float("nan")], [0.0, 0.0]), 20.0),
    ([0.0, "x"], ([0.0, 0.0], [0.0, 0.0]), 20.0),
    ([[0.0, 1.0]], ([0.0, 1.0], [0.0, 1.0]), 20.0),
    ([0.0, 1.0], ([0.0, 1.0], [0.0, 1.0]), 0.0),
    ([0.0, 1.0], ([0.0, 1.0], [0.0, 1.0]), "slow"),
])
def test_garbled_loop_raises(codes, volts, settle_ns):
    with pytest.raises(ValueError):
        Loop(codes, volts, settle_ns)


def test_garbled_comparator_and_plant_raise():
    with pytest.raises(ValueError):
        Comparator(0.0, 0.0)
    with pytest.raises(ValueError):
        Comparator(float("inf"), 0.5e-3)
    with pytest.raises(TypeError):
        Plant(linear_loop(30.0), None, Comparator(0.0, 0.5e-3))

    plant = Plant(linear_loop(30.0), linear_loop(16.0), Comparator(0.0, 0.5e-3))
    with pytest.raises(RuntimeError):
        plant.decide(0.0, 0, 0, 0)
    with pytest.raises(ValueError):
        plant.apply(0.0, 20.0, 10.0, 2)
    with pytest.raises(ValueError):
        plant.dll.v(20.0, 2)


def test_plant_survives_pickling():
    plant = settled_plant(linear_loop(30.0), linear_loop(16.0), Comparator(1e-3, 0.5e-3))
    plant.apply(100.0, 35.0, 10.0, 1)
    copy = pickle.loads(pickle.dumps(plant))
    assert copy.decide(130.0, 0, 0, 2) == plant.decide(130.0, 0, 0, 2)
    assert copy.filtered(130.0, "dll") == pytest.approx(plant.filtered(130.0, "dll"))
