"""Parsing, phase and quadrature search of the delay core bench, on stand-in results."""

import math
import os
import pathlib
import re
import sys
import textwrap

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import core  # noqa: E402
import line  # noqa: E402


def tanh_phase(centre, slope):
    """A varactor-like phase curve through -90 degrees at centre."""
    return lambda x: -90 - 35 * math.tanh((x - centre) / slope)


@pytest.mark.parametrize("centre", [0.05, 0.172, 0.31])
def test_search_finds_quadrature(centre):
    offset, tried = core.find_quadrature(tanh_phase(centre, 0.12), -0.05, 0.40)
    assert offset == pytest.approx(centre, abs=1e-4)
    assert [x for x, _ in tried[:2]] == [-0.05, 0.40]
    assert len(tried) <= core.SEARCH_COUNT
    assert abs(dict(tried)[offset] + 90) <= core.TOLERANCE_DEG


def test_search_either_sign_of_slope():
    rising = core.find_quadrature(lambda x: -90 + 60 * (x - 0.1), -0.05, 0.40)[0]
    falling = core.find_quadrature(lambda x: -90 - 60 * (x - 0.1), -0.05, 0.40)[0]
    assert rising == pytest.approx(0.1, abs=1e-4)
    assert falling == pytest.approx(0.1, abs=1e-4)


def test_search_stops_at_an_end_within_tolerance():
    calls = []

    def phase(x):
        calls.append(x)
        return -90.004 if x > 0.3 else -60.0

    offset, tried = core.find_quadrature(phase, -0.05, 0.40)
    assert offset == 0.40 and len(calls) == 2


def test_search_without_a_bracket_fails():
    with pytest.raises(core.BenchError, match="no quadrature"):
        core.find_quadrature(lambda x: -60 - 10 * x, -0.05, 0.40)
    with pytest.raises(core.BenchError, match="no quadrature"):
        core.find_quadrature(lambda x: -130 + 10 * x, -0.05, 0.40)


def test_search_is_bounded_by_its_count():
    calls = []

    def steep(x):
        calls.append(x)
        return -90 - 90 * math.tanh((x - 0.3) / 1e-4)

    with pytest.raises(core.BenchError, match="not found in 5"):
        core.find_quadrature(steep, -0.05, 0.40, count=5)
    assert len(calls) == 5


def test_lag_keeps_lags_past_half_a_turn():
    assert core.lag_deg(0.0, -1.0) == pytest.approx(-90)
    assert core.lag_deg(1.0, 0.0) == pytest.approx(0)
    assert core.lag_deg(-1.0, 0.1) == pytest.approx(-180 - math.degrees(math.atan(0.1)))
    assert core.lag_deg(-1.0, -0.1) == pytest.approx(-180 + math.degrees(math.atan(0.1)))
    assert core.lag_deg(0.0, 1.0) == pytest.approx(90)
    with pytest.raises(core.BenchError):
        core.lag_deg(0.0, 0.0)
    with pytest.raises(core.BenchError):
        core.lag_deg(float("nan"), 1.0)


def test_open_path_fails():
    assert core.path_lag_deg({"loop_re": 0.0, "loop_im": -0.7}, "loop") == pytest.approx(-90)
    with pytest.raises(core.BenchError, match="open"):
        core.path_lag_deg({"loop_re": 9.2e-10, "loop_im": 4.6e-10}, "loop")


def test_delay_of_a_quarter_turn():
    assert core.delay_ps(-90) == pytest.approx(500)
    assert core.delay_ps(-45) == pytest.approx(250)
    assert core.delay_ps(-90, 1e9) == pytest.approx(250)


LOG = textwrap.dedent("""\
    ngspice 12 -> print loop_re loop_im pins_re pins_im
    loop_re = 6.4775312740e-04
    loop_im = -7.300522644e-01
    pins_re = -3.931991739e-01
    pins_im = -.6816
    Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
    """).splitlines(keepends=True)


def test_printed_reads_names_and_numbers():
    values = core.printed(LOG, ("loop_re", "loop_im", "pins_re", "pins_im"))
    assert values == {"loop_re": 6.4775312740e-04, "loop_im": -0.7300522644,
                      "pins_re": -0.3931991739, "pins_im": -0.6816}
    assert core.printed(["v(vtune) = 1.2347563825e+00\n"], ("v(vtune)",)) == {"v(vtune)": 1.2347563825}


def test_printed_rejects_missing_repeated_and_garbled():
    with pytest.raises(core.BenchError, match="printed no pins_im"):
        core.printed(LOG[:4], ("loop_re", "pins_im"))
    with pytest.raises(core.BenchError, match="twice"):
        core.printed(LOG + ["loop_re = 1\n"], ("loop_re",))
    with pytest.raises(core.BenchError, match="printed no loop_re"):
        core.printed(["loop_re = nan\n", "loop_re = 1.0,-2.0\n"], ("loop_re",))


def test_failures_flags_errors_but_not_the_cosh_note():
    lines = [
        "Warning: singular-ish\n",
        "Error: (in cosh) out of range for cosh\n",
        "Error: no such vector v(routp)\n",
        "ac simulation(s) aborted\n",
        "doAnalyses: TRAN:  Timestep too small\n",
        "Note: Source stepping completed\n",
    ]
    found = core.failures(lines)
    assert found == ["Error: no such vector v(routp)", "ac simulation(s) aborted",
                     "doAnalyses: TRAN:  Timestep too small"]
    assert core.failures(["Note: Starting source stepping\n"]) == []


def final_output(line_deg=-94.0, taps_deg=-91.5):
    lines = ["v(vtune) = 1.2151e+00\n", "v(vcm) = 1.4066e+00\n"]
    for name, phase in (("pins", line_deg), ("taps", taps_deg)):
        lines.append(f"{name}_re = {0.7 * math.cos(math.radians(phase)):.9e}\n")
        lines.append(f"{name}_im = {0.7 * math.sin(math.radians(phase)):.9e}\n")
    return lines


def sweep_file(path, gain_db):
    frequency = np.linspace(line.FLAT_LOW, line.FLAT_HIGH, line.AC_POINTS)
    path.write_text("".join(f"{f:.9e} {g:.9e}\n" for f, g in zip(frequency, gain_db)))
    return path


def test_figures_from_a_known_sweep(tmp_path):
    gain = np.full(line.AC_POINTS, -2.4)
    gain[10] = -1.9
    gain[30] = -3.1
    ac = sweep_file(tmp_path / "ac.txt", gain)
    result = core.figures(final_output(), ac, 0.19, [(0.19, -90.0)], -94.5, 1.0)
    assert result["gain_flatness_db"] == pytest.approx(1.2)
    assert result["lowfreq_gain_db"] == pytest.approx(-2.4)
    assert result["vtune_quadrature_v"] == pytest.approx(1.2151)
    assert result["replica_delay_ps"] == pytest.approx(525.0)
    assert result["line_delay_ps"] == pytest.approx(94 / 360 * 2000)
    assert result["replica_line_mismatch_ps"] == pytest.approx(525.0 - 94 / 360 * 2000)
    assert result["delay_two_stage_ps"] == pytest.approx(91.5 / 360 * 2000)


def test_mismatch_sign_follows_the_longer_path(tmp_path):
    ac = sweep_file(tmp_path / "ac.txt", np.zeros(line.AC_POINTS))
    slower_line = core.figures(final_output(line_deg=-96.0), ac, 0.19, [], -94.5, 0.0)
    faster_line = core.figures(final_output(line_deg=-93.0), ac, 0.19, [], -94.5, 0.0)
    assert slower_line["replica_line_mismatch_ps"] < 0 < faster_line["replica_line_mismatch_ps"]


def test_figures_reject_a_missing_or_short_sweep(tmp_path):
    with pytest.raises(core.BenchError, match="cannot read"):
        core.figures(final_output(), tmp_path / "none.txt", 0.19, [], -94.5, 0.0)
    short = tmp_path / "short.txt"
    short.write_text("5e7 -2.4\n5e8 -2.3\n")
    with pytest.raises(core.BenchError, match="covers"):
        core.figures(final_output(), short, 0.19, [], -94.5, 0.0)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("5e7 -2.4\n5e8 x\n")
    with pytest.raises(core.BenchError, match="not a row"):
        core.figures(final_output(), garbled, 0.19, [], -94.5, 0.0)
    with pytest.raises(core.BenchError, match="open"):
        core.figures(final_output()[:2] + ["pins_re = 1e-9\n", "pins_im = 0\n", "taps_re = 0.7\n", "taps_im = 0\n"],
                     sweep_file(tmp_path / "ac.txt", np.zeros(line.AC_POINTS)), 0.19, [], -94.5, 0.0)
    with pytest.raises(core.BenchError, match="printed no"):
        core.figures(final_output()[2:], sweep_file(tmp_path / "ac.txt", np.zeros(line.AC_POINTS)),
                     0.19, [], -94.5, 0.0)


def test_deck_follows_the_block_ports():
    text = (ROOT / "analog/delay_core.spice").read_text()
    ports = re.search(r"^\.subckt\s+delay_core\s+(.*)$", text, re.M).group(1).split()
    deck = core.core_deck("header.spice", "cells.spice")
    instance = re.search(r"^xcore\s+(.*)\s+delay_core$", deck, re.M).group(1).split()
    assert len(instance) == len(ports)
    assert dict(zip(ports, instance))["vss"] == "0"
    assert all(a == b for a, b in zip(ports, instance) if a != "vss")
    for name in core.NEIGHBOURS:
        assert f".include {ROOT / 'analog' / name}.spice" in deck
    assert ".include cells.spice" in deck


FAKE_NGSPICE = """\
#!/usr/bin/env python3
import sys
for command in sys.stdin:
    command = command.strip()
    print(f"ngspice 1 -> {command}", flush=True)
    if command == "quit":
        break
    if command.startswith("echo "):
        print(command[5:], flush=True)
    elif command == "crash":
        sys.exit(3)
    elif command == "fail":
        print("Error: no such vector v(x)", file=sys.stderr, flush=True)
    elif command.startswith("print "):
        for name in command.split()[1:]:
            print(f"{name} = 1.5e-01", flush=True)
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(FAKE_NGSPICE)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "core.sp"
    deck.write_text("* stand-in\n.end\n")
    return deck


def test_session_reads_up_to_each_marker(fake_ngspice, tmp_path):
    session = core.Session(fake_ngspice, tmp_path)
    try:
        first = session.run(["print a b"])
        second = session.run(["print c"])
    finally:
        session.close()
    assert core.printed(first, ("a", "b")) == {"a": 0.15, "b": 0.15}
    assert core.printed(second, ("c",)) == {"c": 0.15}
    with pytest.raises(core.BenchError):
        core.printed(second, ("a",))
    assert core.MARKER in (tmp_path / "core.log").read_text()


def test_session_fails_on_an_error_or_an_early_end(fake_ngspice, tmp_path):
    session = core.Session(fake_ngspice, tmp_path)
    try:
        with pytest.raises(core.BenchError, match="no such vector"):
            session.run(["fail"])
        with pytest.raises(core.BenchError, match="ended"):
            session.run(["crash"])
    finally:
        session.close()
