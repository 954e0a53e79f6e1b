import importlib.util
import pathlib

import pytest

from dewtap import prbs

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def lane():
    spec = importlib.util.spec_from_file_location("lane", ROOT / "benches/lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_low_byte_goes_first(lane):
    assert lane.ser_groups([0x1F35]) == [0x35, 0x1F]


def test_groups_carry_the_serial_order(lane):
    bits = prbs.prbs7(64)
    groups = lane.ser_groups(prbs.words16(bits))
    serial = [groups[n // 8] >> (n % 8) & 1 for n in range(64)]
    assert serial == list(bits)


def test_preset_codes(lane):
    pins = dict(lane.code_pins("P2", 36, 16))
    assert [pins[f"pre{k}"] for k in range(3)] == [1, 1, 0]
    assert [pins[f"main{k}"] for k in range(6)] == [1, 0, 1, 0, 1, 0]
    assert [pins[f"post{k}"] for k in range(4)] == [0, 0, 0, 1]
    assert [pins[f"dll{k}"] for k in range(6)] == [0, 0, 1, 0, 0, 1]
    assert [pins[f"dcc{k}"] for k in range(5)] == [0, 0, 0, 0, 1]
