import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dewtap import channel, model

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches/channel.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def reference(bench):
    return bench.fft_pulse()


def test_check_spans_the_model_window(bench, reference):
    assert bench.STOP_TIME == pytest.approx(model.WINDOW * model.STEP)
    assert reference.size == model.WINDOW + 1


def test_reference_is_causal(bench, reference):
    # Without the wrapped tail taken out, 9e-6 of the peak stands ahead of the arrival.
    arrival = int((bench.PULSE_START + channel.delay() - 0.2e-9) / bench.TIME_STEP)
    assert np.abs(reference[:arrival]).max() < 1e-6 * np.abs(reference).max()
    assert reference.argmax() > arrival


def test_reference_tail_is_positive_and_falls(bench, reference):
    times_ns = (100, 200, 300, 400, 524)
    tail = [reference[int(t * 1e-9 / bench.TIME_STEP)] for t in times_ns]
    assert np.all(np.array(tail) > 0)
    assert np.all(np.diff(tail) < 0)


def test_zero_length_reference_is_half_the_source(bench, monkeypatch):
    monkeypatch.setattr(channel, "LENGTH", 0.0)
    pulse = bench.fft_pulse(stop=10e-9)
    times = np.arange(pulse.size) * bench.TIME_STEP
    corner_times, corner_volts = bench.pulse_corners()
    source = bench.PULSE_VOLT * np.interp(times, corner_times, corner_volts, right=0.0)
    np.testing.assert_allclose(pulse, source / 2, atol=1e-12)


def grid_pulse(bench, reference):
    return np.arange(reference.size) * bench.TIME_STEP, reference.copy()


def test_own_reference_has_no_error(bench, reference):
    times, volts = grid_pulse(bench, reference)
    error, cursor_sum = bench.pulse_errors(times, volts, reference)
    assert error < 1e-12
    assert cursor_sum < 1e-12


def test_scaled_pulse(bench, reference):
    times, volts = grid_pulse(bench, reference)
    error, cursor_sum = bench.pulse_errors(times, 1.02 * volts, reference)
    assert error == pytest.approx(0.02, rel=1e-6)

    per_ui = int(round(bench.PULSE_WIDTH / bench.TIME_STEP))
    sums = [np.abs(reference[phase::per_ui]).sum() for phase in range(per_ui)]
    assert cursor_sum == pytest.approx(0.02 * max(sums) / np.abs(reference).max(), rel=1e-6)


def test_inverted_pulse(bench, reference):
    times, volts = grid_pulse(bench, reference)
    error, _ = bench.pulse_errors(times, -volts, reference)
    assert error == pytest.approx(2.0, rel=1e-6)


def test_late_error_is_seen(bench, reference):
    times, volts = grid_pulse(bench, reference)
    peak = np.abs(reference).max()
    late = int(500e-9 / bench.TIME_STEP)
    volts[late] += 0.1 * peak
    error, _ = bench.pulse_errors(times, volts, reference)
    assert error == pytest.approx(0.1, rel=1e-6)


def test_tail_offset_adds_up_one_ui_apart(bench, reference):
    times, volts = grid_pulse(bench, reference)
    peak = np.abs(reference).max()
    start = int(100e-9 / bench.TIME_STEP)
    volts[start:] -= 1e-5 * peak
    error, cursor_sum = bench.pulse_errors(times, volts, reference)
    assert error == pytest.approx(1e-5, rel=1e-6)
    ui_count = (bench.STOP_TIME - 100e-9) / bench.PULSE_WIDTH
    assert cursor_sum == pytest.approx(1e-5 * ui_count, rel=0.01)


def test_coarse_waveform_is_interpolated(bench, reference):
    times, volts = grid_pulse(bench, reference)
    error, _ = bench.pulse_errors(times[::4], volts[::4], reference)
    assert 1e-6 < error < 0.01


def test_short_waveform_fails(bench, reference):
    times, volts = grid_pulse(bench, reference)
    end = int(100e-9 / bench.TIME_STEP)
    with pytest.raises(ValueError, match="from 0 to"):
        bench.pulse_errors(times[:end], volts[:end], reference)


def test_garbled_waveform_fails(bench, reference):
    times, volts = grid_pulse(bench, reference)
    with pytest.raises(ValueError, match="garbled"):
        bench.pulse_errors(times, volts[:-1], reference)
    with pytest.raises(ValueError, match="garbled"):
        bench.pulse_errors(times[:1], volts[:1], reference)

    broken = volts.copy()
    broken[1000] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        bench.pulse_errors(times, broken, reference)

    shuffled = times.copy()
    shuffled[[1000, 2000]] = shuffled[[2000, 1000]]
    with pytest.raises(ValueError, match="in order"):
        bench.pulse_errors(shuffled, volts, reference)


def test_short_or_empty_reference_fails(bench, reference):
    times, volts = grid_pulse(bench, reference)
    with pytest.raises(ValueError, match="shorter"):
        bench.pulse_errors(times, volts, reference[:1000])
    with pytest.raises(ValueError, match="zero"):
        bench.pulse_errors(times, volts, np.zeros_like(reference))
