"""Bit alignment, error count, eye and power from ngspice waveforms."""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Eye:
    height: float
    width_ui: float
    best_phase: float
    openings: np.ndarray


def read_wave(path, column=1):
    """Time and one value column from a wrdata file.

    Time is read from column 0, which suits both the paired layout and wr_singlescale.
    """
    if column < 1:
        raise ValueError("column 0 is time, so column must be 1 or more")
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    times = []
    values = []
    width = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers") from None
        if width is None:
            width = len(row)
            if width <= column:
                raise ValueError(f"{path}:{number}: no column {column} in {width} columns")
        if len(row) != width:
            raise ValueError(f"{path}:{number}: {len(row)} columns where {width} began")
        times.append(row[0])
        values.append(row[column])

    t = np.array(times)
    v = np.array(values)
    if t.size < 2:
        raise ValueError(f"{path}: fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"{path}: non-finite sample")
    # Equal neighbouring times are accepted because wrdata prints nine significant
    # digits, which can merge the two ends of a very short time step.
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return t, v


def _check_inside(t, times, what):
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"{what} spans {times.min():.6g} to {times.max():.6g} s, "
                         f"outside the waveform's {t[0]:.6g} to {t[-1]:.6g} s")


def sample(t, v, t_first, ui, count, phase=0.0):
    """Values at t_first + phase + k * ui, k = 0 .. count - 1."""
    if count < 1:
        raise ValueError("count must be at least 1")
    times = t_first + phase + ui * np.arange(count)
    _check_inside(t, times, "sampling")
    return np.interp(times, t, v)


def decide(values):
    return (np.asarray(values) > 0).astype(np.uint8)


def count_errors(sent, received):
    sent = np.asarray(sent)
    received = np.asarray(received)
    if sent.size == 0 or received.size == 0:
        raise ValueError("nothing to compare")
    if sent.shape != received.shape:
        raise ValueError(f"{sent.size} bits sent against {received.size} received")
    return int(np.count_nonzero((sent != 0) != (received != 0)))


def find_delay(t, v, sent, ui, t_lo, t_hi, step):
    """Centre of the first sent bit, from the widest run of best-aligned candidates.

    Keep t_hi - t_lo under one pattern period, because a repeated PRBS matches
    equally well one period later.
    """
    sent = np.asarray(sent) != 0
    if sent.size == 0:
        raise ValueError("nothing sent")
    if step <= 0 or t_hi < t_lo:
        raise ValueError("need step > 0 and t_hi >= t_lo")

    # Scan candidates
    candidates = t_lo + step * np.arange(int(np.floor((t_hi - t_lo) / step + 1e-9)) + 1)
    times = candidates[:, None] + ui * np.arange(sent.size)
    _check_inside(t, times, "delay scan")
    received = np.interp(times, t, v) > 0
    errors = np.count_nonzero(received != sent, axis=1)

    # Widest run at the fewest errors
    best = errors == errors.min()
    edges = np.diff(np.concatenate(([0], best.astype(np.int8), [0])))
    starts = np.flatnonzero(edges == 1)
    ends = np.flatnonzero(edges == -1) - 1
    widest = np.argmax(ends - starts)
    return t_lo + step * (starts[widest] + ends[widest]) / 2


def _open_run(openings, centre):
    """Phases in the open run through centre, wrapping round the UI."""
    opened = np.roll(openings > 0, -centre)
    if not opened[0]:
        return 0
    if opened.all():
        return len(opened)
    return int(np.argmin(opened) + np.argmin(opened[::-1]))


def eye(t, v, sent, t_first, ui, phases=64):
    """Vertical opening at each phase over one UI centred on t_first."""
    sent = np.asarray(sent) != 0
    if sent.all() or not sent.any():
        raise ValueError("an eye needs both ones and zeros")
    if phases < 2:
        raise ValueError("need at least two phases")

    offsets = ui * (np.arange(phases) - phases // 2) / phases
    times = t_first + offsets[:, None] + ui * np.arange(sent.size)
    _check_inside(t, times, "eye sweep")
    values = np.interp(times, t, v)
    openings = values[:, sent].min(axis=1) - values[:, ~sent].max(axis=1)

    # Ties in the opening go to the phase nearest t_first.
    height = openings.max()
    tied = np.flatnonzero(openings == height)
    best = tied[np.argmin(np.abs(tied - phases // 2))]

    return Eye(height=float(height),
               width_ui=_open_run(openings, best) / phases,
               best_phase=float(offsets[best]),
               openings=openings)


def average_power(t, i, volts, t_lo, t_hi):
    """Mean of volts * i over [t_lo, t_hi] in watts, by trapezoids."""
    t = np.asarray(t, dtype=float)
    if t_hi <= t_lo:
        raise ValueError("need t_hi > t_lo")
    if t_lo < t[0] or t_hi > t[-1]:
        raise ValueError(f"window {t_lo:.6g} to {t_hi:.6g} s is outside the data's "
                         f"{t[0]:.6g} to {t[-1]:.6g} s")

    power = np.broadcast_to(np.asarray(volts, dtype=float) * np.asarray(i, dtype=float),
                            t.shape)
    inside = (t > t_lo) & (t < t_hi)
    window = np.concatenate(([t_lo], t[inside], [t_hi]))
    level = np.concatenate(([np.interp(t_lo, t, power)], power[inside],
                            [np.interp(t_hi, t, power)]))
    energy = np.sum((level[1:] + level[:-1]) * np.diff(window)) / 2
    return float(energy / (t_hi - t_lo))
