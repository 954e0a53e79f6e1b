"""Keys and reuse of the ngspice runs that the benches of one sign-off run share."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import spice_cache  # noqa: E402

CELLS = """* The cells of bench {bench}
.subckt leaf a b
r1 a b 1k
.ends
.subckt top a b
xleaf a b leaf
.ends
{extra}"""

DECK = """* divider
.include {run}/header.spice
.include {run}/cells.spice
v1 in 0 1
xtop in out top
r2 out 0 1k
.control
op
echo "out = $&v(out)"
wrdata out.txt v(out)
.endc
.end
"""


def bench_run(tmp_path, bench, extra="", header="* tt\n", sign_off="run"):
    """A run folder as signoff lays it out, with its header, cells and deck."""
    folder = tmp_path / sign_off / "spec" / bench / "tt_025C_1v80"
    work = folder / "op"
    work.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(CELLS.format(bench=bench, extra=extra))
    (work / "op.sp").write_text(DECK.format(run=folder))
    return folder, work


@pytest.fixture
def environment(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    def enter(folder):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    return enter


def key_of(environment, folder, work):
    environment(folder)
    return spice_cache.key(work / "op.sp", ["ngspice", "-b", "op.sp"], work)


def test_root_is_the_sign_off_run(tmp_path):
    folder = tmp_path / "run" / "spec" / "line" / "tt_025C_1v80"
    assert spice_cache.cache_root(folder) == (tmp_path / "run" / "shared_runs").resolve()
    assert spice_cache.cache_root(tmp_path / "elsewhere" / "line" / "tt") is None


def test_benches_share_a_key_across_run_folders_and_unused_cells(tmp_path, environment):
    model = key_of(environment, *bench_run(tmp_path, "model"))
    line = key_of(environment, *bench_run(tmp_path, "line", extra=".subckt other a\n.ends\n"))
    assert model == line


def test_a_reached_cell_a_header_or_the_deck_changes_the_key(tmp_path, environment):
    base = key_of(environment, *bench_run(tmp_path, "model"))
    folder, work = bench_run(tmp_path, "duty")
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace("1k", "2k"))
    assert key_of(environment, folder, work) != base

    folder, work = bench_run(tmp_path, "lane", header="* ss\n")
    assert key_of(environment, folder, work) != base

    folder, work = bench_run(tmp_path, "line")
    deck = work / "op.sp"
    deck.write_text(deck.read_text().replace("v1 in 0 1", "v1 in 0 2"))
    assert key_of(environment, folder, work) != base


def test_a_sample_has_a_key_of_its_own_and_shares_it_across_unused_cells(tmp_path, environment):
    nominal = key_of(environment, *bench_run(tmp_path, "model"))
    header = "* tt\n.param MC_MM_SWITCH=1\n"
    model = key_of(environment, *bench_run(tmp_path, "lane", header=header))
    line = key_of(environment, *bench_run(tmp_path, "line", header=header,
                                         extra=".subckt other a\n.ends\n"))
    assert model == line != nominal


def test_an_open_subcircuit_fails():
    with pytest.raises(spice_cache.CacheError):
        spice_cache.subckt_blocks(".subckt a x\nr1 x 0 1\n")


def test_the_second_bench_reuses_the_outputs(tmp_path, environment, capsys):
    first, work_first = bench_run(tmp_path, "model")
    environment(first)
    ran = spice_cache.run(["ngspice", "-b", "op.sp"], work_first, "op.sp", capture_output=True)
    assert ran.returncode == 0
    assert "out = 0.5" in ran.stdout
    assert "reused" not in capsys.readouterr().err

    second, work_second = bench_run(tmp_path, "line", extra=".subckt other a\n.ends\n")
    environment(second)
    reused = spice_cache.run(["ngspice", "-b", "op.sp"], work_second, "op.sp", capture_output=True)
    assert reused.stdout == ran.stdout
    assert (work_second / "out.txt").read_text() == (work_first / "out.txt").read_text()
    assert str(first) in capsys.readouterr().err


def test_a_failed_run_is_not_kept(tmp_path, environment):
    folder, work = bench_run(tmp_path, "model")
    environment(folder)
    args = ["ngspice", "-b", "missing.sp"]
    (work / "missing.sp").write_text("* nothing\n.control\nquit 3\n.endc\n.end\n")
    assert spice_cache.run(args, work, "missing.sp").returncode == 3
    assert not [path for path in spice_cache.cache_root().iterdir() if path.is_dir()]


def test_outside_a_sign_off_run_nothing_is_kept(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    work = tmp_path / "work"
    work.mkdir()
    (work / "op.sp").write_text("* one\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    assert spice_cache.run(["ngspice", "-b", "op.sp"], work, "op.sp").returncode == 0
    assert not (tmp_path / "shared_runs").exists()


def test_the_stage_inside_the_delay_core_is_in_the_key(tmp_path, environment):
    core = (".subckt ap_stage a b\nr1 a b 1k\n.ends\n"
            ".subckt delay_core a b\nxs1 a b ap_stage\n.ends\n")
    deck = DECK.replace("xtop in out top", "xcore in out delay_core")
    keys = []
    for load in ("1k", "2k"):
        folder, work = bench_run(tmp_path, f"line_{load}", extra=core.replace("1k", load))
        (work / "op.sp").write_text(deck.format(run=folder))
        keys.append(key_of(environment, folder, work))
        assert "ap_stage" in spice_cache.netlist_part(folder / "cells.spice", [deck])
    assert keys[0] != keys[1]
