"""Merging of an extraction's parallel fingers into arrayed devices."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import merge_fingers  # noqa: E402

EXTRACTED = """* cell, extracted by Magic
.subckt cell a b vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=528.96 ps=3.84984k w=4 l=0.5
X3 b a vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X4 a b vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
X5 a b vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
X6 a b sky130_fd_pr__cap_mim_m3_1 l=3 w=3
C0 a vss 1.2f
C1 a b 0.3f
.ends cell
"""


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_fingers_merge_with_their_junctions_summed():
    text, before, after = merge_fingers.merge(EXTRACTED)
    assert (before, after) == (7, 5)
    merged = devices(text)[0].split()
    assert merged[:6] == ["X0", "a", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    values = dict(field.split("=") for field in merged[6:])
    assert values["m"] == values["mult"] == "3"
    # finger X1 is turned round, so its source area counts on the drain side
    assert float(values["ad"]) * 3 == pytest.approx(0.58 + 0.58 + 0.58)
    assert float(values["as"]) * 3 == pytest.approx(1.16 + 0.58 + 528.96)
    assert float(values["ps"]) * 3 == pytest.approx(8.58 + 4.29 + 3849.84)


def test_single_devices_varactors_and_capacitors_stay():
    text, _, _ = merge_fingers.merge(EXTRACTED)
    lines = devices(text)
    assert lines[1].startswith("X3 b a vdd vdd sky130_fd_pr__pfet_01v8") and " m=" not in lines[1]
    assert sum("cap_var_lvt" in line for line in lines) == 2
    assert "C0 a vss 1.2f" in text and "C1 a b 0.3f" in text and ".ends cell" in text


def test_already_arrayed_device_is_refused():
    with pytest.raises(merge_fingers.NetlistError, match="already arrayed"):
        merge_fingers.merge("X0 a g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2\n")


def test_unreadable_number_is_refused():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1.x w=4 l=0.5\n")
