"""Every arrayed kit device in analog/ draws its mismatch as the array it stands for."""

import pathlib
import re

import pytest

ANALOG = pathlib.Path(__file__).resolve().parents[1] / "analog"
VARACTOR = "sky130_fd_pr__cap_var_lvt"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def parameters(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def array_faults(text):
    """Kit instances whose count in m has no matching mult, or a varactor counted by m.

    The kit's varactor multiplies by vm and divides its draw by the square root of vm, so its
    count goes in vm alone; every other kit device takes m for the count and mult for the draw.
    """
    faults = []
    for line in logical_lines(text):
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        model = next((f for f in fields if f.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        values = parameters(fields)
        if model == VARACTOR:
            if "m" in values:
                faults.append(f"{fields[0]}: varactor counted by m={values['m']}, not vm")
        elif "m" in values and values.get("mult") != values["m"]:
            faults.append(f"{fields[0]}: m={values['m']} with mult={values.get('mult')}")
    return faults


@pytest.mark.parametrize("path", sorted(ANALOG.glob("*.spice")), ids=lambda p: p.name)
def test_arrays_carry_their_draw(path):
    assert array_faults(path.read_text()) == []


def test_counts_a_transistor_without_mult():
    text = "xt tail ib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=12\n"
    assert array_faults(text) == ["xt: m=12 with mult=None"]


def test_counts_a_mismatched_mult_on_a_continued_line():
    text = "xr a b 0 sky130_fd_pr__res_high_po w=1\n+ l=6.7 m=4 mult=2 $ loads\n"
    assert array_faults(text) == ["xr: m=4 with mult=2"]


def test_counts_a_varactor_by_m():
    text = "xcv out well 0 sky130_fd_pr__cap_var_lvt w=2.25 l=0.5 m={units} vm={units}\n"
    assert array_faults(text) == ["xcv: varactor counted by m={units}, not vm"]


def test_passes_matched_arrays_and_comments():
    text = ("* xt a b 0 0 sky130_fd_pr__nfet_01v8 m=3\n"
            "xt tail ib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m={units} mult={units} $ m=2\n"
            "xcv out well 0 sky130_fd_pr__cap_var_lvt w=2.25 l=0.5 vm=25\n")
    assert array_faults(text) == []


def test_reads_every_block():
    assert len(sorted(ANALOG.glob("*.spice"))) >= 17
