import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "blocks"))

from line_measure import flatness, held_code, rows, steepest_step, swing


def test_rows_reads_and_rejects():
    text = "noise\nD 3 1.5 2e-12\nD 4 1.6 3e-12\n"
    assert rows(text, "D", 3) == [[3, 1.5, 2e-12], [4, 1.6, 3e-12]]
    with pytest.raises(ValueError, match="no D row"):
        rows("nothing here", "D", 3)
    with pytest.raises(ValueError, match="expected 3"):
        rows("D 1 2", "D", 3)
    with pytest.raises(ValueError, match="not numeric"):
        rows("D 1 2 x", "D", 3)
    with pytest.raises(ValueError, match="not finite"):
        rows("D 1 2 nan", "D", 3)


def test_held_code_half_steps():
    delays = [400 + 4 * n for n in range(64)]
    assert held_code(delays, 500) == (25, 0, 25.0)
    code, half, crossing = held_code(delays, 502.1)
    assert (code, half) == (25, 1) and crossing == pytest.approx(25.525)
    code, half, _ = held_code(delays, 503.5)
    assert (code, half) == (26, 0)


def test_held_code_outside_range():
    with pytest.raises(ValueError, match="outside"):
        held_code([400, 410, 420], 500)
    with pytest.raises(ValueError, match="two codes"):
        held_code([500], 500)


def test_steepest_step_either_order():
    assert steepest_step([0, 1, 7, 9]) == (6, 1)
    assert steepest_step([9, 7, 1, 0]) == (6, 1)
    assert steepest_step([0, 2, 4, 5, 11]) == (6, 3)


def test_flatness_and_swing():
    assert flatness([-1.0, 0.5, -2.0]) == pytest.approx(2.5)
    assert flatness([-2.0, 0.5, -1.0]) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        flatness([])
    assert swing([5, 5, 0.2, -0.3, 0.1], 2) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        swing([1, 2], 1)
