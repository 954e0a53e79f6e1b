"""Lock code, code steps, flatness and swing from the delay line bench's printed rows."""

import math


def rows(text, key, width):
    """Every line of ngspice output that starts with key, as floats, exactly width of them."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != key:
            continue
        if len(fields) != width + 1:
            raise ValueError(f"{key} row has {len(fields) - 1} values, expected {width}: {line!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ValueError(f"{key} row is not numeric: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{key} row is not finite: {line!r}")
        found.append(values)
    if not found:
        raise ValueError(f"no {key} row in the simulator output")
    return found


def held_code(delays, target):
    """Code and half bit nearest the crossing of target, and the crossing itself.

    delays[n] is the delay at code n. The first crossing counts, and a target outside the
    range is an error rather than a rail code.
    """
    if len(delays) < 2:
        raise ValueError("need the delay at two codes at least")
    for n in range(len(delays) - 1):
        low, high = delays[n], delays[n + 1]
        if (low - target) * (high - target) <= 0 and low != high:
            crossing = n + (target - low) / (high - low)
            halves = round(2 * crossing)
            return halves // 2, halves % 2, crossing
    raise ValueError(f"{target} ps is outside the range {min(delays):.1f} to {max(delays):.1f} ps")


def steepest_step(delays):
    """Largest delay change between adjacent codes, and the lower code of that pair."""
    if len(delays) < 2:
        raise ValueError("need the delay at two codes at least")
    steps = [abs(b - a) for a, b in zip(delays, delays[1:])]
    code = max(range(len(steps)), key=steps.__getitem__)
    return steps[code], code


def flatness(gains_db):
    """Peak-to-peak of a gain curve in dB."""
    if not gains_db:
        raise ValueError("empty gain curve")
    return max(gains_db) - min(gains_db)


def swing(values, skip):
    """Peak-to-peak of a waveform after its first skip samples."""
    kept = values[skip:]
    if len(kept) < 2:
        raise ValueError("waveform too short for a swing")
    return max(kept) - min(kept)
