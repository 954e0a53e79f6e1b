import numpy as np
import pytest

from dewtap.measure import (average_power, count_errors, decide, eye, find_delay,
                            read_wave, sample, _open_run)
from dewtap.prbs import prbs7

UI = 500e-12
A = 0.1
START = 1.3e-9


def nrz(levels, rise, fall, shifts=None):
    """Piecewise-linear NRZ with each edge centred on its bit boundary plus a shift."""
    times = [0.0, START]
    values = [levels[0], levels[0]]
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            continue
        duration = rise if levels[k] > levels[k - 1] else fall
        crossing = START + k * UI + (0.0 if shifts is None else shifts[k])
        times += [crossing - duration / 2, crossing + duration / 2]
        values += [levels[k - 1], levels[k]]
    times.append(START + (len(levels) + 2) * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def write_wrdata(path, t, *columns):
    with open(path, "w") as handle:
        for n, time in enumerate(t):
            fields = []
            for column in columns:
                fields += [f"{time: .8e}", f"{column[n]: .8e}"]
            handle.write(" ".join(fields) + " \n")


def centre(k):
    return START + (k + 0.5) * UI


@pytest.fixture
def stream():
    return np.tile(prbs7(127), 3)


@pytest.fixture
def clean_file(tmp_path, stream):
    t, v = nrz(np.where(stream == 1, A, -A), 60e-12, 60e-12)
    path = tmp_path / "far_end.txt"
    write_wrdata(path, t, v, -v)
    return path


def scan(t, v, sent, guess):
    return find_delay(t, v, sent, UI, guess - 4.3 * UI, guess + 4.7 * UI, UI / 50)


# Alignment and error count

def test_known_answer(clean_file, stream):
    t, v = read_wave(clean_file)
    sent = stream[127:254]

    delay = scan(t, v, sent, centre(127))
    assert abs(delay - centre(127)) < 0.02 * UI
    received = decide(sample(t, v, delay, UI, len(sent)))
    assert count_errors(sent, received) == 0


def test_second_column(clean_file):
    t, v = read_wave(clean_file)
    t3, v3 = read_wave(clean_file, column=3)
    assert np.array_equal(t, t3)
    assert np.allclose(v3, -v)


def test_shift_moves_delay_by_whole_bits(clean_file, stream):
    t, v = read_wave(clean_file)
    guess = centre(127)

    first = scan(t, v, stream[127:254], guess)
    later = scan(t, v, stream[130:257], guess)
    assert later - first == pytest.approx(3 * UI, abs=1e-6 * UI)


def test_inverted_stream_counts_every_bit(clean_file, stream):
    t, v = read_wave(clean_file, column=3)
    sent = stream[127:254]
    received = decide(sample(t, v, centre(127), UI, len(sent)))
    assert count_errors(sent, received) == len(sent)


def test_one_flipped_bit(stream):
    sent = stream[127:254]
    wrong = stream.copy()
    wrong[127 + 40] ^= 1
    t, v = nrz(np.where(wrong == 1, A, -A), 60e-12, 60e-12)

    delay = scan(t, v, sent, centre(127))
    assert abs(delay - centre(127)) < 0.02 * UI
    assert count_errors(sent, decide(sample(t, v, delay, UI, len(sent)))) == 1


def test_widest_clean_run_wins(stream):
    t, v = nrz(np.where(stream == 1, A, -A), 60e-12, 60e-12)
    sent = stream[127:254]
    glitch = centre(127 + int(np.flatnonzero(sent == 1)[10]))
    edges = glitch + np.array([-0.30, -0.30, -0.25, -0.25]) * UI + np.array([-1, 1, -1, 1]) * 1e-12
    order = np.argsort(np.concatenate((t, edges)))
    t = np.concatenate((t, edges))[order]
    v = np.concatenate((v, [A, -A, -A, A]))[order]

    delay = scan(t, v, sent, centre(127))
    assert abs(delay - (centre(127) + 0.125 * UI)) < 0.03 * UI


def test_sample_phase():
    t = np.array([0.0, 10e-9])
    v = t * 1e9
    values = sample(t, v, 1e-9, 0.5e-9, 4, phase=0.25e-9)
    assert values == pytest.approx([1.25, 1.75, 2.25, 2.75], abs=1e-9)


def test_count_errors_rejects_bad_input():
    with pytest.raises(ValueError):
        count_errors([1, 0, 1], [1, 0])
    with pytest.raises(ValueError):
        count_errors([], [])


# Bad files

def test_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wave(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        read_wave(path)


def test_garbled_line(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" 0.0e+00  1.0e-01 \n 1.0e-12  1.0e-0x \n 2.0e-12  1.0e-01 \n")
    with pytest.raises(ValueError):
        read_wave(path)


def test_short_line(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" 0.0e+00  1.0e-01  0.0e+00  2.0e-01 \n 1.0e-12  1.0e-01 \n")
    with pytest.raises(ValueError):
        read_wave(path)


def test_time_backwards(tmp_path):
    path = tmp_path / "backwards.txt"
    path.write_text(" 0.0e+00  1.0e-01 \n 2.0e-12  1.0e-01 \n 1.0e-12  1.0e-01 \n")
    with pytest.raises(ValueError):
        read_wave(path)


def test_truncated_waveform(tmp_path, clean_file, stream):
    lines = clean_file.read_text().splitlines(keepends=True)
    path = tmp_path / "truncated.txt"
    path.write_text("".join(lines[:len(lines) // 2]))
    t, v = read_wave(path)

    with pytest.raises(ValueError):
        sample(t, v, centre(127), UI, 127)
    with pytest.raises(ValueError):
        scan(t, v, stream[127:254], centre(127))


# Eye

def test_eye_of_known_jitter(stream):
    rise, fall, jitter = 60e-12, 100e-12, 80e-12
    shifts = np.where(np.arange(len(stream)) % 2 == 1, jitter / 2, -jitter / 2)
    t, v = nrz(np.where(stream == 1, A, -A), rise, fall, shifts)
    sent = stream[127:254]

    result = eye(t, v, sent, centre(127), UI, phases=100)
    assert result.height == pytest.approx(2 * A, rel=1e-9)
    assert abs(result.width_ui - (1 - jitter / UI)) <= 1 / 100 + 1e-9
    assert result.best_phase == 0.0

    # Opening at u past the latest crossing
    offsets = UI * (np.arange(100) - 50) / 100
    for offset in (-225e-12, -200e-12, 200e-12, 225e-12):
        u = UI / 2 - abs(offset) - jitter / 2
        expected = 2 * A * u * (1 / rise + 1 / fall)
        index = np.argmin(np.abs(offsets - offset))
        assert result.openings[index] == pytest.approx(expected, abs=1e-9)


def test_eye_peak_away_from_t_first(stream):
    t, v = nrz(np.where(stream == 1, A, -A), UI, UI)
    result = eye(t, v, stream[127:254], centre(127) - 30e-12, UI, phases=100)
    assert result.height == pytest.approx(2 * A, rel=1e-9)
    assert result.best_phase == pytest.approx(30e-12, abs=1e-15)


def test_eye_picks_worst_one_in_either_order(stream):
    sent = stream[127:254]
    ones = np.flatnonzero(sent == 1)
    heights = []
    for index in (ones[2], ones[-3]):
        levels = np.where(stream == 1, A, -A)
        levels[127 + index] = 0.4 * A
        t, v = nrz(levels, 60e-12, 60e-12)
        heights.append(eye(t, v, sent, centre(127), UI).height)
    assert heights[0] == pytest.approx(1.4 * A, rel=1e-9)
    assert heights[1] == pytest.approx(1.4 * A, rel=1e-9)


def test_eye_open_at_every_phase(stream):
    t, v = nrz(np.where(stream == 1, A, -A), 2e-12, 2e-12)
    result = eye(t, v, stream[127:254], centre(127) + UI / 128, UI, phases=64)
    assert np.all(result.openings > 0)
    assert result.width_ui == 1.0


def test_open_run_wraps():
    openings = np.array([0.3, 0.2, -0.1, -0.2, 0.1, 0.2, 0.4])
    assert _open_run(openings, 6) == 5
    assert _open_run(openings, 0) == 5
    assert _open_run(openings, 2) == 0


# Power

def test_average_power_linear_current():
    t = np.array([0.0, 1.0, 3.0, 4.0, 7.0, 10.0]) * 1e-9
    current = 1e-3 * t / 10e-9
    assert average_power(t, current, 1.8, 2.5e-9, 7.5e-9) == pytest.approx(0.9e-3, rel=1e-12)


def test_average_power_whole_periods():
    t = np.linspace(0.0, 5e-9, 5001)
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * t / 1e-9)
    volts = np.full_like(t, 1.8)
    assert average_power(t, current, volts, 0.0, 5e-9) == pytest.approx(3.6e-3, rel=1e-9)


def test_average_power_window_outside():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        average_power(t, np.ones(11), 1.8, 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError):
        average_power(t, np.ones(11), 1.8, -0.1e-9, 0.5e-9)
