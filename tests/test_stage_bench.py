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
    assert "xs3 d2p d2n d3p d3n vtune ibias pbias vref vdd 0 ap_stage" in deck
    assert deck.count(" ap_stage\n") == 3


def test_deck_biases_from_the_block_chain():
    deck = stage.stage_deck("header.spice", "cells.spice")
    assert "iref vdd ibias 100u" in deck
    assert any(line.startswith("xmb ibias ibias 0 0 ") for line in deck.splitlines())
    assert any(line.startswith("xcref vref 0 ") for line in deck.splitlines())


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


CASE = pathlib.Path(__file__).resolve().parent / "cases" / "stage_wiring.spice"


def test_drain_wiring_sums_output_and_next_input():
    wiring = stage.drain_wiring(stage.wiring_capacitance(CASE.read_text()))
    # outp: 10 + 2 (to polyn) + 1 (to outn), inp: 3; outn: 1 (to outp) + 4 + 0.5e-15 F written as
    # 500a, inn: 6
    assert wiring["p"] == pytest.approx((16.0, 2.0))
    assert wiring["n"] == pytest.approx((11.5, 0.0))


def test_drain_wiring_picks_each_side_in_both_orders():
    text = CASE.read_text().replace("outp", "tmp").replace("outn", "outp").replace("tmp", "outn")
    text = text.replace("inp ", "tmp ").replace("inn ", "inp ").replace("tmp ", "inn ")
    wiring = stage.drain_wiring(stage.wiring_capacitance(text))
    assert wiring["n"][0] == pytest.approx(16.0)
    assert wiring["p"][0] == pytest.approx(11.5)


def test_capacitance_values_and_garbage():
    assert stage.capacitance_value("3.5f") == pytest.approx(3.5e-15)
    assert stage.capacitance_value("120a") == pytest.approx(1.2e-16)
    assert stage.capacitance_value("2e-15") == pytest.approx(2e-15)
    with pytest.raises(stage.core.BenchError):
        stage.capacitance_value("3.5ff")


def test_missing_drain_or_subcircuit_fails():
    text = CASE.read_text()
    with pytest.raises(stage.core.BenchError, match="outn"):
        stage.drain_wiring(stage.wiring_capacitance(text.replace("outn", "other")))
    with pytest.raises(stage.core.BenchError, match="no subcircuit"):
        stage.wiring_capacitance(text.replace(".subckt ap_stage", ".subckt other"))
    with pytest.raises(stage.core.BenchError, match="no .ends"):
        stage.wiring_capacitance(text.replace(".ends", "* end"))
