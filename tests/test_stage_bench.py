"""Deck and arithmetic of the stage bench's drain probe."""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stage  # noqa: E402


def test_deck_probes_the_middle_drains_without_dc():
    deck = stage.stage_deck("header.spice", "cells.spice")
    assert "iprobep 0 d2p dc 0 ac 1" in deck
    assert "iproben 0 d2n dc 0 ac -1" in deck
    assert "xs3 d2p d2n d3p d3n vtune bias3 vdd 0 ap_stage" in deck
    assert deck.count(" ap_stage\n") == 3


def test_capacitance_from_one_side_admittance():
    capacitance = 50e-15
    values = {"y_re": 1 / 1248, "y_im": 2 * math.pi * stage.PROBE_HZ * capacitance}
    assert stage.net_capacitance_ff(values) == pytest.approx(50.0)


def test_commands_set_the_tuning_before_the_point():
    commands = stage.point_commands(1.2)
    assert commands[0] == "alter vtune_src dc = 1.2000"
    assert any(text.startswith("ac lin 1 1e+09") for text in commands)


def test_main_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER"):
        stage.main()
