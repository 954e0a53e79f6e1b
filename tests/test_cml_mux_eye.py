import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import cml_mux_eye as eye  # noqa: E402

UI = eye.UI
AMPLITUDE = 0.3


def nrz(bits, latency, offset, rise, fall, stop, skew=0.0):
    """Linear-edged NRZ in which bit k starts at (k + latency) UI + offset, even bits skew late."""
    times, values = [0.0], [AMPLITUDE * (2 * bits[0] - 1)]
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        edge = rise if bits[k] else fall
        boundary = (k + latency) * UI + offset + (skew if k % 2 == 0 else -skew)
        times += [boundary - edge / 2, boundary + edge / 2]
        values += [AMPLITUDE * (2 * bits[k - 1] - 1), AMPLITUDE * (2 * bits[k] - 1)]
    times.append(stop)
    values.append(values[-1])
    t = np.arange(0, stop, 1e-12)
    return t, np.interp(t, times, values)


@pytest.fixture
def bits():
    return eye.prbs7(2 * eye.WORDS)


@pytest.mark.parametrize("offset", [20e-12, 228e-12, 480e-12])
def test_eye_width_across_the_grid(bits, offset):
    stop = 40e-9
    t, v = nrz(bits, 3, offset, 50e-12, 50e-12, stop, skew=40e-12)
    figures = eye.fold(t, v, bits, stop - 2.5e-9)
    assert figures["bit_errors"] == 0
    assert figures["eye_width_ui"] == pytest.approx(1 - 80e-12 / UI, abs=0.025)
    assert figures["eye_height_mv"] == pytest.approx(1000 * AMPLITUDE, rel=0.02)


def test_inverted_output_fails(bits):
    stop = 40e-9
    t, v = nrz(bits, 3, 100e-12, 50e-12, 50e-12, stop)
    shifted = eye.fold(t, v, [1 - bit for bit in bits], stop - 2.5e-9)
    assert shifted["bit_errors"] > 0 or shifted["latency_ui"] != 3


def test_latency_found(bits):
    stop = 40e-9
    t, v = nrz(bits, 5, 100e-12, 50e-12, 50e-12, stop)
    assert eye.fold(t, v, bits, stop - 2.5e-9)["latency_ui"] in (5, 6)
    t, v = nrz(bits, 9, 100e-12, 50e-12, 50e-12, stop)
    assert eye.fold(t, v, bits, stop - 2.5e-9)["latency_ui"] in (9, 10)


@pytest.mark.parametrize("rise, fall", [(40e-12, 90e-12), (90e-12, 40e-12)])
def test_edges_in_both_orders(bits, rise, fall):
    t, v = nrz(bits, 3, 100e-12, rise, fall, 40e-9)
    figures = eye.edges(t, v)
    assert figures["rise_mean_ps"] == pytest.approx(0.8 * rise * 1e12, abs=1.5)
    assert figures["fall_mean_ps"] == pytest.approx(0.8 * fall * 1e12, abs=1.5)
    assert figures["rise_max_ps"] == pytest.approx(0.8 * rise * 1e12, abs=1.5)
    assert figures["fall_max_ps"] == pytest.approx(0.8 * fall * 1e12, abs=1.5)


def test_flat_output_has_no_edges():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(ValueError, match="no complete"):
        eye.edges(t, np.full_like(t, 0.3))


def test_missing_and_garbled_input(tmp_path):
    script = ROOT / "benches" / "blocks" / "cml_mux_eye.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True,
                            text=True)
    assert result.returncode != 0 and "mux_wave.txt is missing" in result.stderr

    (tmp_path / "mux_wave.txt").write_text("0 1.5 0 1.4\n1e-12 not a number\n")
    result = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True,
                            text=True)
    assert result.returncode != 0 and "not a wrdata table" in result.stderr
