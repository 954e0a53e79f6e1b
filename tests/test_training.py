import numpy as np
import pytest

from dewtap import training
from dewtap.loops import Comparator, Loop, Plant
from dewtap.prbs import prbs7
from dewtap.training import SimulationError, control, serializer_bytes, signed5, train

CODES = np.arange(0.0, 64.0, 0.5)


def plant(dll_balance=30.3, dcc_balance=17.2, comparator_v=0.0):
    dll = Loop.chopped(CODES, 2e-3 * (dll_balance - CODES), 0.0, 30.0)
    dcc = Loop.chopped(CODES[:64], 2e-3 * (dcc_balance - CODES[:64]), 0.0, 20.0)
    return Plant(dll, dcc, Comparator(comparator_v, 0.5e-3))


def test_control_word():
    assert control(2) == 0x20
    assert control(3, train=True) == 0x31
    assert control(0, idle=True) == 0x02
    assert control(1, prbs="prbs7") == 0x14
    assert control(1, prbs="prbs15") == 0x1C
    with pytest.raises(ValueError):
        control(4)
    with pytest.raises(ValueError):
        control(0, prbs="prbs9")


def test_trim_is_twos_complement():
    assert [signed5(value) for value in (0, 1, 15, 16, 17, 31)] == [0, 1, 15, -16, -15, -1]


def test_wrong_arguments_raise(tmp_path):
    with pytest.raises(TypeError):
        train("plant", tmp_path)
    with pytest.raises(TypeError):
        train(plant(), tmp_path, drift=("dll", None))
    with pytest.raises(ValueError):
        train(plant(), tmp_path, preset=5)
    with pytest.raises(ValueError):
        serializer_bytes(tmp_path, 0)
    with pytest.raises(ValueError):
        serializer_bytes(tmp_path, 8, prbs="prbs31")


def test_missing_rtl_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(training, "RTL_DIR", tmp_path / "nothing")
    with pytest.raises(SimulationError, match="no SystemVerilog"):
        train(plant(), tmp_path / "run")


def test_garbled_rtl_raises(tmp_path, monkeypatch):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "dewtap_ctrl.sv").write_text("module dewtap_ctrl(input logic clk250;\nendmodule\n")
    monkeypatch.setattr(training, "RTL_DIR", rtl)
    with pytest.raises(SimulationError, match="build"):
        train(plant(), tmp_path / "run")


def test_training_holds_the_balance(tmp_path):
    result = train(plant(30.3, 17.2, comparator_v=1.2e-3), tmp_path, idle_return=False)
    assert result.ready
    assert result.flags == 0
    assert abs(result.dll_applied - 30.3) <= 0.5
    assert abs(result.dcc_applied - 17.2) <= 0.5
    residual = Comparator(1.2e-3, 0.5e-3).v_cmp(result.trim, result.trim_half)
    assert 0 <= residual <= 0.25e-3
    assert (result.trim, result.trim_half) == (2, 0)
    assert result.dcc_bank == 4
    assert 0 < result.training_us < 20
    assert result.cold["register_mismatches"] == []
    loops = {loop for _, loop, _, _ in result.trace}
    assert loops == {"trim", "dll", "dcc"}
    assert all(phase in (0, 1) for _, _, phase, _ in result.trace)
    times = [time for time, _, _, _ in result.trace]
    assert times == sorted(times)


def test_serializer_carries_prbs7(tmp_path):
    data = serializer_bytes(tmp_path, 32)
    assert data[:4] == bytes([0x40, 0x30, 0x14, 0x4F])
    bits = np.unpackbits(np.frombuffer(data, dtype=np.uint8), bitorder="little")
    assert np.array_equal(bits, prbs7(bits.size))


def test_unfinished_training_raises(tmp_path):
    with pytest.raises(SimulationError, match="not finished"):
        train(plant(), tmp_path, idle_return=False, limit_us=3.0)


def test_training_without_ready_is_watched(tmp_path):
    result = train(plant(dll_balance=70.0), tmp_path, idle_return=False, watch_us=25.0)
    assert not result.ready
    assert {"dll_rail", "dll_timeout"} <= set(result.flag_names())
    assert np.isnan(result.training_us)
    assert 25.0 <= result.watched_us < 25.1


def test_bank_brings_the_duty_balance_back(tmp_path):
    # one code a bank step, so the searches end at 31 or 29 at banks 4 to 1 and the fourth
    # re-search leaves the balance at 29.4, which the loop tracks
    result = train(plant(dcc_balance=33.4), tmp_path, idle_return=False)
    assert result.ready
    assert result.dcc_bank == 0
    assert result.cold["dcc_bank"] == 0
    assert abs(result.dcc_applied - 29.4) <= 0.5
    assert result.flag_names() == []
    assert result.cold["register_mismatches"] == []
    assert 0 < result.training_us < 20


def test_bank_outputs_are_watched():
    assert "dcc_bank" in training.OUTPUTS
    assert "dcc_bank" in training.PLANT_INPUTS
