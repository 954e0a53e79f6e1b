#!/usr/bin/env python3
"""Bit order and lane timing of the serializer testbench, from its wrdata file."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from dewtap import prbs  # noqa: E402

WORDS_FIXED = [0x1F35, 0xE0CA]
PRBS_WORDS = 6


def prbs7(count):
    """The all-ones seed, then the x^7 + x^6 + 1 register, as the bench's PWL sources were written."""
    return [1] * 7 + [int(bit) for bit in prbs.prbs7(count - 7)]


def words():
    bits = prbs7(16 * PRBS_WORDS)
    return WORDS_FIXED + [sum(bits[16 * w + i] << i for i in range(16)) for w in range(PRBS_WORDS)]


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, i] for i, name in enumerate(names)}


def crossings(t, v, level):
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in index:
        rising = bool(above[i + 1])
        fraction = (level - v[i]) / (v[i + 1] - v[i])
        out.append((t[i] + fraction * (t[i + 1] - t[i]), rising))
    return out


def level_at(t, v, when):
    return float(np.interp(when, t, v))


def edge_time(t, v, level, low, high):
    hits = [c for c, _ in crossings(t, v, level) if low <= c <= high]
    return hits[0] if hits else None


def slack(t, d, opening, closing, level, window):
    # setup slack runs from the last data crossing to the opening edge, hold slack from the
    # closing edge to the next crossing; a latch opens and closes on its capture edge here
    data_edges = np.array([c for c, _ in crossings(t, d, level)])
    setup, hold = [], []
    for edge in opening:
        before = data_edges[(data_edges < edge) & (data_edges > edge - window)]
        if before.size:
            setup.append(edge - before.max())
    for edge in closing:
        after = data_edges[(data_edges > edge) & (data_edges < edge + window)]
        if after.size:
            hold.append(after.min() - edge)
    return (min(setup) if setup else float("nan"), min(hold) if hold else float("nan"))


def main(path):
    w = load(path)
    t = w["time"]
    vdd = w["v(clk250_source)"].max()
    half = vdd / 2
    groups = []
    for word in words():
        groups += [word & 0xFF, word >> 8]

    # bench data against the intended word order
    source_errors = 0
    for c, g in enumerate(groups):
        for k in range(8):
            bit = level_at(t, w[f"v(data{k}_source)"], 4e-9 * (c + 1)) > half
            source_errors += bit != ((g >> k) & 1)

    # lane timing against the clk500 source edges
    clock_edges = crossings(t, w["v(clk500_source)"], half)
    clock_times = np.array([c for c, _ in clock_edges])
    skew = clock_times[0] - 4e-9
    after_rise, after_fall = [], []
    rise_times, fall_times = [], []
    for lane in ("q0", "q1"):
        v = w[f"v({lane})"]
        for c, rising in crossings(t, v, half):
            if c < 8e-9:
                continue
            k = np.searchsorted(clock_times, c) - 1
            phase = c - clock_times[k]
            (after_rise if clock_edges[k][1] else after_fall).append(phase)
            low = edge_time(t, v, 0.2 * vdd, c - 200e-12, c + 200e-12)
            high = edge_time(t, v, 0.8 * vdd, c - 200e-12, c + 200e-12)
            if low is not None and high is not None:
                (rise_times if rising else fall_times).append(abs(high - low))
    delay = float(np.median(after_rise + after_fall))

    # serial stream with bit 0 of each word first, pair m on (q0, q1) from the clk500 edge at m + 7 ns
    stream = [(word >> i) & 1 for word in words() for i in range(16)]
    errors = 0
    checked = 0
    for m in range(len(stream) // 2):
        when = (m + 7) * 1e-9 + skew + delay + 0.5e-9
        if when > t[-1]:
            break
        for lane, k in (("q0", 2 * m), ("q1", 2 * m + 1)):
            bit = level_at(t, w[f"v({lane})"], when) > half
            errors += bit != stream[k]
            checked += 1

    # every lane crossing must be a bit change, so a runt or glitch shows as an extra crossing
    last = min(len(stream) // 2, int((t[-1] - skew - delay) * 1e9) - 8)
    extra = 0
    for lane, offset in (("q0", 0), ("q1", 1)):
        bits = [stream[2 * m + offset] for m in range(last)]
        expected = sum(a != b for a, b in zip(bits, bits[1:]))
        start = 7.5e-9 + skew + delay
        stop = (last + 6.5) * 1e-9 + skew + delay
        seen = sum(start < c < stop for c, _ in crossings(t, w[f"v({lane})"], half))
        extra += seen - expected

    # largest bump on a lane across a bit boundary where the bit does not change
    runt = 0.0
    for lane, offset in (("q0", 0), ("q1", 1)):
        v = w[f"v({lane})"]
        for m in range(1, last):
            bit = stream[2 * m + offset]
            if bit != stream[2 * (m - 1) + offset]:
                continue
            start = (m + 6.5) * 1e-9 + skew + delay
            window = (t > start) & (t < start + 1e-9)
            runt = max(runt, vdd - v[window].min() if bit else v[window].max())

    print(f"source_errors = {source_errors}")
    print(f"bit_errors = {errors}")
    print(f"bits_checked = {checked}")
    print(f"lane_extra_crossings = {extra}")
    print(f"lane_runt_max_mv = {runt * 1e3:.1f}")
    ps = 1e12
    print(f"lane_after_rise_min_ps = {min(after_rise) * ps:.1f}")
    print(f"lane_after_rise_max_ps = {max(after_rise) * ps:.1f}")
    print(f"lane_after_fall_min_ps = {min(after_fall) * ps:.1f}")
    print(f"lane_after_fall_max_ps = {max(after_fall) * ps:.1f}")
    stable = 1e-9 - (max(after_rise + after_fall) - min(after_rise + after_fall))
    print(f"lane_stable_min_ps = {stable * ps:.1f}")
    print(f"lane_rise_20_80_max_ps = {max(rise_times) * ps:.1f}")
    print(f"lane_fall_20_80_max_ps = {max(fall_times) * ps:.1f}")

    # latch stage slack, against the buffered clock at each stage
    stages = [("mux8to4", "ck250p", 4, 4e-9), ("mux4to2", "ck500p", 2, 2e-9)]
    for block, clock, lanes, period in stages:
        edges = crossings(t, w[f"v({clock})"], half)
        fall = [c for c, r in edges if not r and c > 8e-9]
        rise = [c for c, r in edges if r and c > 8e-9]
        worst = {}
        for j in range(lanes):
            first_in = f"v(ser{j})" if block == "mux8to4" else f"v(m{j})"
            second_in = f"v(ser{j + 4})" if block == "mux8to4" else f"v(m{j + 2})"
            checks = [
                ("first_latch", first_in, fall, fall),
                ("early_latch", second_in, fall, fall),
                ("retime_latch", f"v(x{block}.early{j})", rise, rise),
                ("select_first", f"v(x{block}.first{j})", fall, rise),
                ("select_second", f"v(x{block}.second{j})", rise, fall),
            ]
            for name, node, opening, closing in checks:
                s, h = slack(t, w[node], opening, closing, half, period)
                old = worst.get(name, (np.inf, np.inf))
                worst[name] = (min(old[0], s), min(old[1], h))
        for name, (s, h) in worst.items():
            print(f"{block}_{name}_setup_slack_ps = {s * ps:.1f}")
            print(f"{block}_{name}_hold_slack_ps = {h * ps:.1f}")
    return 1 if errors or source_errors or extra else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "serializer_tb.txt"))
