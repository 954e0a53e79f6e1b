"""Delay core instances of the bench decks, with one half held idle."""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import core_deck  # noqa: E402

LINE = {"inp": "serp", "inn": "sern", "t0p": "t0p", "t0n": "t0n", "t2p": "t2p", "t2n": "t2n",
        "t4p": "t4p", "t4n": "t4n", "vtune": "vtune", "ibias": "ib_core",
        "vdd": "vdd"}
REPLICA = {"rinp": "refp", "rinn": "refn", "routp": "repp", "routn": "repn", "vtune": "vtune",
           "ibias": "ib_core", "vdd": "vdd"}


def test_ports_are_those_of_the_schematic():
    text = (ROOT / "analog/delay_core.spice").read_text()
    match = re.search(r"^\.subckt\s+delay_core\s+(.*)$", text, re.M)
    assert tuple(match.group(1).split()) == core_deck.PORTS


def test_an_idle_replica_is_held_and_loaded():
    lines = core_deck.with_idle_replica("xcore", LINE)
    assert lines[-1] == ("xcore serp sern t0p t0n t2p t2n t4p t4n idle_rinp idle_rinn idle_routp "
                         "idle_routn vtune ib_core vdd 0 delay_core")
    assert "vidle_cm idle_cm 0 {vdd-0.2}" in lines
    assert "ridle_rinp idle_cm idle_rinp 5000" in lines and "ridle_rinn idle_cm idle_rinn 5000" in lines
    loads = [line for line in lines if line.startswith("xidle_rout")]
    assert len(loads) == 2 and all(core_deck.MULTIPLIER_INPUT in line for line in loads)


def test_an_idle_line_is_held_and_loaded():
    lines = core_deck.with_idle_line("xcore", REPLICA, prefix="spare")
    assert lines[-1] == ("xcore spare_inp spare_inn spare_t0p spare_t0n spare_t2p spare_t2n "
                         "spare_t4p spare_t4n refp refn repp repn vtune ib_core vdd 0 delay_core")
    assert "rspare_inp spare_cm spare_inp 270" in lines
    loads = [line for line in lines if line.startswith("xspare_t")]
    assert len(loads) == 6 and all(core_deck.PREDRIVER_INPUT in line for line in loads)


def test_every_port_must_be_given():
    with pytest.raises(core_deck.CoreError, match="missing ports \\['ibias'\\]"):
        core_deck.instance("xcore", {port: port for port in core_deck.PORTS if port != "ibias"})
    with pytest.raises(core_deck.CoreError, match="unknown ports \\['ib_rep'\\]"):
        core_deck.instance("xcore", {**{port: port for port in core_deck.PORTS}, "ib_rep": "x"})
