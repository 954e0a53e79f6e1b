# run as python3 cml_mux_eye.py FOLDER, FOLDER holding the mux_wave.txt that cml_mux_tb.spice wrote
"""Eye, bit check and edges of the CML mux output written by cml_mux_tb.spice."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from dewtap import prbs  # noqa: E402

UI = 0.5e-9
START = 8e-9
WORDS = 70


def prbs7(count):
    """The all-ones seed, then the x^7 + x^6 + 1 register, as the bench's PWL sources were written."""
    return [1] * 7 + [int(bit) for bit in prbs.prbs7(count - 7)]


def load(path):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path} is missing; cml_mux_tb.spice writes it")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is not a wrdata table: {error}") from None
    if table.shape[0] < 2 or table.shape[1] < 4:
        raise ValueError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns, too few")
    return table[:, 0], table[:, 1::2]


def fold(t, v, bits, stop):
    # every latency, and sampling phases over two UI on a 10 ps grid, referred to the clock source
    # The phases run over two UI so that an eye which straddles a UI boundary of the grid is
    # measured whole rather than cut in two.
    first = int(np.ceil(START / UI))
    last = int(np.floor((stop - 2 * UI) / UI))
    slots = np.arange(first, last)
    step = 10e-12
    phases = np.arange(0, 2 * UI, step)
    best = None
    for latency in range(24):
        index = slots - latency
        valid = (index >= 0) & (index < len(bits))
        expected = np.array(bits)[index[valid]] * 2 - 1
        rows = []
        for phase in phases:
            margin = np.interp(slots[valid] * UI + phase, t, v) * expected
            rows.append((phase, int((margin <= 0).sum()), float(margin.min())))
        open_run = longest_run([row[1] == 0 for row in rows])
        score = (open_run, max(row[2] for row in rows))
        if best is None or score > best[0]:
            best = (score, latency, rows, int(valid.sum()))
    (open_run, height), latency, rows, counted = best
    return dict(latency_ui=latency, eye_width_ui=min(open_run * step, UI) / UI,
                eye_height_mv=height * 1000, bit_errors=min(row[1] for row in rows),
                bits_counted=counted)


def longest_run(flags):
    best = length = 0
    for flag in flags:
        length = length + 1 if flag else 0
        best = max(best, length)
    return best


def edges(t, v):
    keep = t > START
    t, v = t[keep], v[keep]
    high, low = np.percentile(v, 97), np.percentile(v, 3)
    lower, upper = low + 0.1 * (high - low), low + 0.9 * (high - low)

    def crossings(level, rising):
        s = v - level
        if rising:
            i = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
        else:
            i = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
        return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])

    def spans(starts, ends):
        out = []
        for start in starts:
            later = ends[ends > start]
            if len(later) and later[0] - start < 300e-12:
                out.append(later[0] - start)
        return np.array(out)

    rise = spans(crossings(lower, True), crossings(upper, True))
    fall = spans(crossings(upper, False), crossings(lower, False))
    if len(rise) == 0 or len(fall) == 0:
        raise ValueError("the output has no complete rising and falling edge")
    return dict(rise_mean_ps=rise.mean() * 1e12, rise_max_ps=rise.max() * 1e12,
                fall_mean_ps=fall.mean() * 1e12, fall_max_ps=fall.max() * 1e12)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, columns = load(os.path.join(folder, "mux_wave.txt"))
    except (OSError, ValueError) as error:
        sys.exit(f"cml_mux_eye: {error}")
    v = columns[:, 0] - columns[:, 1]
    figures = fold(t, v, prbs7(2 * WORDS), t[-1] - 2.5e-9)
    figures.update(edges(t, v))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
