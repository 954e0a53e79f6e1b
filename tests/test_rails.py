import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rails  # noqa: E402

CASE = ROOT / "tests/cases/delay_core_rails.spice"

SCHEMATIC = """* block
.subckt ap_stage inp inn outp outn vtune ibias pbias vref vdd vss
xmfp vdd inp drvp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
.ends ap_stage
.subckt delay_core inp inn t0p t0n t2p t2n t4p t4n rinp rinn routp routn vtune ibias vdd vss
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
xs1 inp inn d1p d1n vtune ibias pbias vref vdd vss ap_stage
xrs2 rd1p rd1n rd2p rd2n vtune ibias pbias vref vdd vss ap_stage
xm2p vdd d2p t2p vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5
xms2p t2p ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=3 mult=3
xcfp drvp outn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends delay_core
"""

EXTRACTED = """.subckt delay_core inp inn t0p t0n t2p t2n t4p t4n rinp rinn routp routn vtune ibias vdd vss
X1 vdd net_1 vss sky130_fd_pr__res_high_po_2p85 l=4.22
X2 d3n net_1 vss sky130_fd_pr__res_high_po_2p85 l=4.22
X3 vdd d1p xs2_drvp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 mult=8
X4 t2n d2n vdd vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 m=2 mult=2
X5 vss ibias xrs1_srcp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4
X6 routp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=3 mult=3
Cw1 d1p vss 1e-15
.ends delay_core
"""


def test_schematic_instances_go_to_their_stage_or_column():
    text, groups = rails.probe_netlist(SCHEMATIC)
    lines = text.splitlines()
    assert groups == ["bias", "line_c2", "line_s1", "rep_s2"]
    assert "xs1 inp inn d1p d1n vtune ibias pbias vref vdd_line_s1 vss_line_s1 ap_stage" in lines
    assert "xrs2 rd1p rd1n rd2p rd2n vtune ibias pbias vref vdd_rep_s2 vss_rep_s2 ap_stage" in lines
    assert "xm2p vdd_line_c2 d2p t2p vss_line_c2 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5" in lines
    assert "xms2p t2p ibias vss_line_c2 vss_line_c2 sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=3 mult=3" in lines
    assert "xcfp drvp outn sky130_fd_pr__cap_mim_m3_1 w=3 l=3" in lines
    assert "vprobe_vdd_line_s1 vdd vdd_line_s1 0" in lines and "vprobe_vss_line_s1 vss_line_s1 vss 0" in lines


def test_the_stage_cell_itself_is_left_alone():
    text, _ = rails.with_probes(SCHEMATIC)
    assert "xmfp vdd inp drvp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15" in text.splitlines()


def test_extracted_devices_go_by_their_nets():
    text, groups = rails.probe_netlist(EXTRACTED)
    lines = text.splitlines()
    # a load reaches its drain through the unnamed middle of its two units
    assert "X1 vdd_line_s3 net_1 vss_line_s3 sky130_fd_pr__res_high_po_2p85 l=4.22" in lines
    # a stage's own internal net outranks the previous stage's drain on its follower's gate
    assert lines[lines.index("X3 vdd_line_s2 d1p xs2_drvp vss_line_s2 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 "
                             "m=8 mult=8")]
    # a tap outranks the drain that drives its follower
    assert "X4 t2n d2n vdd_line_c2 vss_line_c2 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 m=2 mult=2" in lines
    assert "X5 vss_rep_s1 ibias xrs1_srcp vss_rep_s1 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4" in lines
    assert "X6 routp ibias vss_rep_c2 vss_rep_c2 sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=3 mult=3" in lines
    assert "Cw1 d1p vss 1e-15" in lines
    assert groups == ["line_c2", "line_s2", "line_s3", "rep_c2", "rep_s1"]


def test_a_device_on_a_supply_with_no_known_net_fails():
    text = EXTRACTED.replace("X6 routp ibias", "X6 stray other")
    with pytest.raises(rails.RailError, match="X6 draws from a supply"):
        rails.probe_netlist(text)
    with pytest.raises(rails.RailError, match="no subcircuit delay_core"):
        rails.probe_netlist(EXTRACTED.replace("delay_core", "other"))


def test_the_rails_case_reads():
    ports, resistors = rails.read_rails(CASE)
    assert "vdd_line_s1" in ports and "vss_pin_right" in ports
    assert all(ohms > 0 for _, _, ohms in resistors)


@pytest.mark.parametrize("body, message", [
    ("R1 vdd_pin_left vdd_line_s1 0.1\nC1 vdd_line_s1 vss_pin_left 1f\n", "not a resistor"),
    ("R1 vdd_pin_left vdd_line_s1 abc\n", "no value"),
    ("R1 vdd_pin_left vdd_line_s1 -1\n", "-1.0 ohm"),
])
def test_a_bad_rails_netlist_fails(tmp_path, body, message):
    path = tmp_path / "rails.spice"
    path.write_text(f".subckt delay_core_rails vdd_pin_left vdd_line_s1 vss_pin_left vss_line_s1\n{body}"
                    ".ends delay_core_rails\n")
    with pytest.raises(rails.RailError, match=message):
        rails.read_rails(path)


def test_a_rails_netlist_without_a_vss_pin_fails(tmp_path):
    path = tmp_path / "rails.spice"
    path.write_text(".subckt delay_core_rails vdd_pin_left vdd_line_s1 vss_line_s1\n"
                    "R1 vdd_pin_left vdd_line_s1 0.1\nR2 vss_line_s1 vdd_line_s1 0.1\n.ends delay_core_rails\n")
    with pytest.raises(rails.RailError, match="no vss pin"):
        rails.read_rails(path)


def test_a_missing_or_unknown_rails_netlist_fails(tmp_path):
    with pytest.raises(rails.RailError, match="no rails netlist"):
        rails.read_rails(tmp_path / "none.spice")
    path = tmp_path / "rails.spice"
    path.write_text(".subckt delay_core_rails vdd_pin_left vss_pin_left vdd_line_s9\n"
                    "R1 vdd_pin_left vdd_line_s9 1\n.ends delay_core_rails\n")
    with pytest.raises(rails.RailError, match="not known to the bench: vdd_line_s9"):
        rails.read_rails(path)


PORTS = ["vdd_pin_left", "vss_pin_left", "vdd_line_s1", "vss_line_s1", "vdd_rep_s1", "vss_rep_s1"]
RESISTORS = [("vdd_pin_left", "vdd_line_s1", 2.0), ("vdd_line_s1", "vdd_rep_s1", 1.0),
             ("vss_pin_left", "vss_line_s1", 0.5), ("vss_pin_left", "vss_rep_s1", 3.0)]


def test_drops_have_their_known_answer():
    currents = {"probe_vdd_line_s1": 2e-3, "probe_vss_line_s1": 2e-3,
                "probe_vdd_rep_s1": 1e-3, "probe_vss_rep_s1": 1e-3}
    drops = rails.drops(PORTS, RESISTORS, currents)
    # vdd: both currents through 2 ohm, the replica's also through 1 ohm; vss: each its own
    assert drops["line_s1"] == pytest.approx(3e-3 * 2.0 + 2e-3 * 0.5)
    assert drops["rep_s1"] == pytest.approx(3e-3 * 2.0 + 1e-3 * 1.0 + 1e-3 * 3.0)
    doubled = rails.drops(PORTS, RESISTORS, {name: 2 * amps for name, amps in currents.items()})
    assert doubled["line_s1"] == pytest.approx(2 * drops["line_s1"])


def test_a_current_with_no_rail_node_fails():
    with pytest.raises(rails.RailError, match="vdd_line_s2"):
        rails.drops(PORTS, RESISTORS, {"probe_vdd_line_s2": 1e-3})
    with pytest.raises(rails.RailError, match="joins a vdd pin to a vss pin"):
        rails.drops(PORTS, RESISTORS + [("vdd_line_s1", "vss_pin_left", 1.0)], {"probe_vdd_line_s1": 1e-3})
    with pytest.raises(rails.RailError, match="no path to a pin"):
        rails.drops(PORTS + ["vdd_rep_s2"], RESISTORS + [("vdd_rep_s2", "vdd_island", 1.0)],
                    {"probe_vdd_rep_s2": 1e-3})


def stage_drops(line_first, rep_first, line_second, rep_second):
    drops = {stage: 0.010 for stage in rails.STAGES}
    drops.update({"line_s1": line_first, "rep_s1": rep_first, "line_s2": line_second, "rep_s2": rep_second})
    return drops


@pytest.mark.parametrize("values, worst", [
    ((0.0105, 0.0100, 0.0110, 0.0120), 1.0),
    ((0.0100, 0.0120, 0.0110, 0.0105), 2.0),
    ((0.0130, 0.0100, 0.0100, 0.0100), 3.0),
])
def test_the_worst_twin_difference_is_printed_in_either_order(values, worst):
    out = rails.figures(stage_drops(*values))
    assert out["rail_drop_difference_mv"] == pytest.approx(worst)
    assert out["rail_drop_difference_s1_mv"] == pytest.approx((values[0] - values[1]) * 1e3)
    assert out["rail_drop_difference_s2_mv"] == pytest.approx((values[2] - values[3]) * 1e3)
    assert out["rail_drop_line_s1_mv"] == pytest.approx(values[0] * 1e3)


def test_a_stage_without_a_drop_fails():
    drops = stage_drops(0.01, 0.01, 0.01, 0.01)
    del drops["line_s4"]
    with pytest.raises(rails.RailError, match="line_s4"):
        rails.figures(drops)
