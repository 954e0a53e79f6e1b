import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dewtap import channel, model

ROOT = Path(__file__).resolve().parent.parent


def test_loss_at_1ghz_matches_network():
    s21 = channel.network(np.array([1e9])).s[0, 1, 0]
    assert abs(channel.loss_db(1e9) - (-20 * np.log10(abs(s21)))) < 0.1


def test_loss_grows_with_frequency():
    freqs_hz = np.linspace(10e6, 10e9, 200)
    loss = [channel.loss_db(f) for f in freqs_hz]
    assert np.all(np.diff(loss) > 0)


MODEL_GRID_HZ = np.fft.rfftfreq(model.WINDOW, model.STEP)
LOG_GRID_HZ = np.geomspace(1e3, 1e12, 400)

# Four times today's length, and one where S21 underflows above about 20 MHz
LONG_LENGTHS = (4 * channel.LENGTH, 1000.0)


def mismatched_line(f_hz, length, reference_ohm):
    """S11 and S21 of a uniform line between two equal references, from its reflection and decay."""
    reflection = ((channel.characteristic_impedance(f_hz) - reference_ohm)
                  / (channel.characteristic_impedance(f_hz) + reference_ohm))
    decay = np.exp(-channel.propagation_constant(f_hz) * length)
    denominator = 1 - reflection ** 2 * decay ** 2
    return reflection * (1 - decay ** 2) / denominator, decay * (1 - reflection ** 2) / denominator


def test_today_matches_direct_conversion():
    # The ABCD to S conversion with cosh and sinh in full, finite at today's length
    matrix = channel.abcd(MODEL_GRID_HZ)
    a, b, c, d = matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]
    z0 = channel.REFERENCE_OHM
    denominator = a + b / z0 + c * z0 + d
    assert np.all(np.isfinite(denominator))

    s = channel.s_parameters(MODEL_GRID_HZ)
    np.testing.assert_allclose(s[:, 0, 0], (a + b / z0 - c * z0 - d) / denominator, rtol=1e-11)
    np.testing.assert_allclose(s[:, 1, 0], 2 / denominator, rtol=1e-11)
    np.testing.assert_allclose(s[:, 1, 1], (-a + b / z0 - c * z0 + d) / denominator, rtol=1e-11)
    assert np.array_equal(s[:, 0, 1], s[:, 1, 0])


def test_scaled_abcd_matches_abcd_today():
    matrix, decay = channel.scaled_abcd(MODEL_GRID_HZ)
    np.testing.assert_allclose(matrix / decay[:, None, None], channel.abcd(MODEL_GRID_HZ),
                               rtol=1e-11)


@pytest.mark.parametrize("length", LONG_LENGTHS)
def test_matched_line(length):
    f_hz = LOG_GRID_HZ
    s = channel.s_parameters(f_hz, channel.characteristic_impedance(f_hz), length)
    decay = np.exp(-channel.propagation_constant(f_hz) * length)
    assert np.all(np.isfinite(s))
    assert np.count_nonzero(decay) > 20
    np.testing.assert_allclose(s[:, 1, 0], decay, rtol=1e-9, atol=1e-300)
    np.testing.assert_allclose(s[:, 0, 1], decay, rtol=1e-9, atol=1e-300)
    assert np.abs(s[:, 0, 0]).max() < 1e-12
    assert np.abs(s[:, 1, 1]).max() < 1e-12


@pytest.mark.parametrize("length", (channel.LENGTH,) + LONG_LENGTHS)
@pytest.mark.parametrize("reference_ohm", (30.0, 50.0, 80.0))
def test_line_between_other_references(length, reference_ohm):
    f_hz = LOG_GRID_HZ
    s = channel.s_parameters(f_hz, reference_ohm, length)
    reflection, transmission = mismatched_line(f_hz, length, reference_ohm)
    assert np.all(np.isfinite(s))
    np.testing.assert_allclose(s[:, 0, 0], reflection, rtol=1e-9)
    np.testing.assert_allclose(s[:, 1, 1], reflection, rtol=1e-9)
    np.testing.assert_allclose(s[:, 1, 0], transmission, rtol=1e-9, atol=1e-300)


@pytest.mark.parametrize("length", (1.27 * channel.LENGTH,) + LONG_LENGTHS)
def test_long_channel_finite_on_model_grid(length):
    s = channel.s_parameters(MODEL_GRID_HZ, length=length)
    assert np.all(np.isfinite(s))
    assert abs(s[-1, 1, 0]) < 1e-150
    assert np.all(np.abs(s) <= 1)

    matrix, decay = channel.scaled_abcd(MODEL_GRID_HZ, length)
    assert np.all(np.isfinite(matrix)) and np.all(np.isfinite(decay))


def test_abcd_of_18_db_channel_finite():
    # The model reads the ABCD terms that scikit-rf derives from S
    matrix = channel.network(MODEL_GRID_HZ, 1.27 * channel.LENGTH).a
    assert np.all(np.isfinite(matrix))


def test_longer_channel_has_more_loss():
    assert channel.loss_db(1e9) == pytest.approx(14.2, abs=0.05)
    longer = -20 * np.log10(abs(channel.network([1e9], 1.27 * channel.LENGTH).s[0, 1, 0]))
    assert longer == pytest.approx(1.27 * channel.loss_db(1e9), rel=0.01)


def test_zero_length_is_a_through():
    s = channel.s_parameters(LOG_GRID_HZ, length=0.0)
    np.testing.assert_allclose(s[:, 1, 0], 1, atol=1e-15)
    np.testing.assert_allclose(s[:, 0, 0], 0, atol=1e-15)


@pytest.mark.parametrize("length", (-1.0, np.nan, np.inf))
def test_bad_length_fails(length):
    with pytest.raises(ValueError):
        channel.s_parameters(LOG_GRID_HZ, length=length)


@pytest.mark.parametrize("f_hz", ([1e9, -1e6], [1e9, np.nan]))
def test_bad_frequency_fails(f_hz):
    with pytest.raises(ValueError):
        channel.s_parameters(np.array(f_hz))


def test_bench_fails_without_netlist(tmp_path):
    absent = tmp_path / "channel.spice"
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "channel.py"), str(absent)],
        cwd=ROOT, capture_output=True, text=True,
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")})
    assert result.returncode != 0
    assert "loss_1ghz_db" not in result.stdout
