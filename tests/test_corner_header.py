import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "corner_header.py"


def run(folder, **environ):
    env = {key: value for key, value in os.environ.items() if key not in ("PDK_ROOT", "PDK")}
    env.update(environ)
    return subprocess.run([sys.executable, str(TOOL), str(folder)], env=env,
                          capture_output=True, text=True)


def includes(path):
    return [line.split(maxsplit=1)[1] for line in path.read_text().splitlines()
            if line.startswith(".include")]


def test_empty_kit_root_stops(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run(tmp_path / "corners", PDK_ROOT=str(empty), PDK="sky130A")
    assert result.returncode != 0
    assert "corner_header:" in result.stderr
    assert str(empty / "sky130A") in result.stderr
    assert not (tmp_path / "corners").exists()


def test_missing_kit_file_is_named(tmp_path):
    kit = tmp_path / "kit" / "sky130A"
    (kit / "libs.tech" / "combined" / "continuous").mkdir(parents=True)
    result = run(tmp_path / "corners", PDK_ROOT=str(tmp_path / "kit"), PDK="sky130A")
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "parameters_fet_ss.spice" in result.stderr
    assert "sky130_fd_sc_hd.spice" in result.stderr
    assert not (tmp_path / "corners").exists()


def test_unset_kit_root_stops(tmp_path):
    result = run(tmp_path / "corners")
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def test_wrong_kit_name_stops(tmp_path):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT must point at the installed kit for this test")
    result = run(tmp_path / "corners", PDK_ROOT=root, PDK="nokit")
    assert result.returncode != 0
    assert "nokit" in result.stderr


def test_headers_from_kit_root(tmp_path):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT must point at the installed kit for this test")
    kit = pathlib.Path(root) / os.environ.get("PDK", "sky130A")
    folder = tmp_path / "corners"
    result = run(folder, PDK_ROOT=root, PDK=kit.name)
    assert result.returncode == 0, result.stderr

    expected = {
        "tt_025C_1v80": ("parameters_fet_tt", "res_typical__cap_typical", ".temp 25", "vdd=1.8"),
        "ss_100C_1v71": ("parameters_fet_ss", "res_high__cap_high", ".temp 100", "vdd=1.71"),
        "ff_n40C_1v89": ("parameters_fet_ff", "res_low__cap_low", ".temp -40", "vdd=1.89"),
    }
    for name, (fet, rescap, temp, vdd) in expected.items():
        path = folder / f"{name}.spice"
        text = path.read_text()
        paths = includes(path)
        assert len(paths) == 13
        for include in paths:
            assert include.startswith(str(kit) + "/")
            assert pathlib.Path(include).is_file()
        assert any(include.endswith(f"/{fet}.spice") for include in paths)
        assert any(include.endswith(f"/{rescap}.spice") for include in paths)
        assert temp + "\n" in text and f".param {vdd}\n" in text

    cells = includes(folder / "standard_cells.spice")
    assert cells == [str(kit / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")]


def test_kit_moved_elsewhere(tmp_path):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT must point at the installed kit for this test")
    kit = pathlib.Path(root) / os.environ.get("PDK", "sky130A")
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    (elsewhere / kit.name).symlink_to(kit)
    result = run(tmp_path / "corners", PDK_ROOT=str(elsewhere), PDK=kit.name)
    assert result.returncode == 0, result.stderr
    for include in includes(tmp_path / "corners" / "ss_100C_1v71.spice"):
        assert include.startswith(str(elsewhere / kit.name) + "/")
