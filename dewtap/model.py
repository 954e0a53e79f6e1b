"""Statistical eye of the lane from tap transition responses and the backplane channel."""

from dataclasses import dataclass
from functools import cached_property

import numpy as np
from scipy.fft import irfft, next_fast_len, rfft
from scipy.special import ndtr

from . import channel, measure

UI = 500e-12

# pre/main/post driver units
PRESETS = {"P0": (0, 32, 0), "P1": (0, 26, 6), "P2": (3, 21, 8), "P3": (0, 22, 10)}

RECEIVER_OHM = 100.0
STEP = 1e-12
WINDOW = 2 ** 19               # 524 ns on the 1 ps grid, about 1000 UI of channel tail
NEAR_CURSORS = (8, 24)         # pre and post cursors convolved at every jitter offset
VOLT_BINS = 8192
JITTER_SIGMAS = 8.0
JITTER_POINTS = 33
EYE_PHASES = 16                # over the central half UI, where the BER eye peaks
EDGE_FIT_MINIMUM = 16          # crossings, with at least four of each parity and direction


@dataclass(frozen=True)
class Wave:
    """Uniformly sampled waveform, t = start + n step."""

    start: float
    step: float
    volts: np.ndarray

    @cached_property
    def _grid(self):
        return self.start + self.step * np.arange(self.volts.size)

    def times(self):
        view = self._grid.view()
        view.flags.writeable = False
        return view

    def at(self, t):
        # np.interp copies a read-only grid on every call, which is 4 MB for a pulse.
        return np.interp(t, self._grid, self.volts, left=self.volts[0], right=self.volts[-1])


@dataclass(frozen=True)
class Impedance:
    """Differential impedance against frequency, from an AC run."""

    freqs: np.ndarray
    ohms: np.ndarray

    def at(self, f):
        """Z(f) from the admittance interpolated in f, with G and C held beyond the data."""
        admittance = 1 / self.ohms
        conductance = np.interp(f, self.freqs, admittance.real)
        capacitance = np.interp(f, self.freqs, admittance.imag / (2 * np.pi * self.freqs))
        return 1 / (conductance + 2j * np.pi * np.asarray(f) * capacitance)


@dataclass(frozen=True)
class Tap:
    """One tap's step response into the bench termination, per driver unit."""

    name: str
    step_response: Wave        # full-swing step, 0 before the edge
    source: Impedance          # driver and pads, without the termination
    termination_ohm: float


@dataclass(frozen=True)
class StatisticalEye:
    height: float
    phase: float
    ber: float
    rj: float
    dj: float


def uniform(t, v, step=STEP, what="waveform"):
    """A Wave on a uniform grid from a simulator's time points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"{what}: times and values must be flat and of one length")
    if t.size < 4:
        raise ValueError(f"{what}: fewer than four samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"{what}: non-finite sample")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError(f"{what}: time does not run forward")
    if step <= 0:
        raise ValueError(f"{what}: step must be positive")
    grid = t[0] + step * np.arange(int(np.floor((t[-1] - t[0]) / step)) + 1)
    return Wave(start=float(t[0]), step=step, volts=np.interp(grid, t, v))


def impedance(freqs, ohms, what="impedance"):
    freqs = np.asarray(freqs, dtype=float)
    ohms = np.asarray(ohms, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != ohms.shape or freqs.size < 2:
        raise ValueError(f"{what}: need matching flat arrays of two points or more")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(ohms))):
        raise ValueError(f"{what}: non-finite point")
    if freqs[0] <= 0 or np.any(np.diff(freqs) <= 0):
        raise ValueError(f"{what}: frequencies must be positive and rising")
    if np.any(ohms.real <= 0):
        raise ValueError(f"{what}: not a passive load (Re Z <= 0)")
    return Impedance(freqs=freqs, ohms=ohms)


def step_response(wave, t_edge, input_rising, settle=2e-9, tolerance=0.01):
    """s(t) = +/-(v(t_edge + t) - v_before), signed as the output for a rising input edge.

    A cross-wired tap gives a negative step, and that sign is kept.
    """
    t = wave.times()
    before = (t >= t_edge - settle / 4) & (t < t_edge)
    after = (t >= t_edge) & (t <= t_edge + settle)
    if t[0] > t_edge - settle / 4 or t[-1] < t_edge + settle or after.sum() < 8:
        raise ValueError(f"edge at {t_edge:.4g} s needs {settle / 4:.3g} s before and "
                         f"{settle:.3g} s after inside the waveform")

    level = wave.volts[before].mean()
    sign = 1.0 if input_rising else -1.0
    rise = sign * (wave.volts[after] - level)
    swing = abs(rise[-1])
    if swing == 0:
        raise ValueError(f"edge at {t_edge:.4g} s does not move the output")

    # Settled means flat before the edge and over the last quarter after it.
    ripple_before = np.ptp(wave.volts[before])
    tail = rise[int(0.75 * rise.size):]
    if ripple_before > tolerance * swing or np.ptp(tail) > tolerance * swing:
        raise ValueError(f"edge at {t_edge:.4g} s has not settled within {settle:.3g} s")
    return Wave(start=0.0, step=wave.step, volts=rise)


def tap_step(rising, falling, units):
    """Per-unit step of one tap, the mean of its rising and inverted falling edge."""
    if units <= 0:
        raise ValueError("a tap is measured with at least one unit")
    if rising.step != falling.step:
        raise ValueError("rising and falling edges on different grids")
    size = min(rising.volts.size, falling.volts.size)
    volts = (rising.volts[:size] + falling.volts[:size]) / 2 / units
    return Wave(start=0.0, step=rising.step, volts=volts)


_abcd_kept = {}


def differential_abcd(f):
    """(A, 2B, C/2, D) of the pair in the differential mode, from one leg's scikit-rf network.

    Every tap of a step asks for the same grid, so the last grid's terms are kept.
    """
    f = np.asarray(f, dtype=float)
    kept = _abcd_kept.get("terms")
    if kept is not None and np.array_equal(kept[0], f):
        return kept[1]
    matrix = channel.network(f).a
    terms = (matrix[:, 0, 0], 2 * matrix[:, 0, 1], matrix[:, 1, 0] / 2, matrix[:, 1, 1])
    for term in terms:
        term.flags.writeable = False
    _abcd_kept["terms"] = (f.copy(), terms)
    return terms


def pair_terms(f, pair=None):
    """Differential (A, 2B, C/2, D) and a factor that the far-end gain takes into its numerator.

    pair is None for the project's own channel, whose terms and a factor of 1 are the benches'.
    Any other pair gives its ABCD scaled by exp(-gamma l) (channel.scaled_abcd) and that factor,
    so the gain stays finite for any length and loss, where cosh(gamma l) would overflow.
    """
    if pair is None:
        return differential_abcd(f), 1.0
    f = np.asarray(f, dtype=float)
    kept = _abcd_kept.get("scaled")
    if kept is not None and kept[0] == pair and np.array_equal(kept[1], f):
        return kept[2]
    matrix, decay = pair.scaled_abcd(f)
    terms = ((matrix[:, 0, 0], 2 * matrix[:, 0, 1], matrix[:, 1, 0] / 2, matrix[:, 1, 1]), decay)
    _abcd_kept["scaled"] = (pair, f.copy(), terms)
    return terms


def far_end_gain(f, source, termination_ohm, far_pads, pair=None):
    """V_far / V_term, with the driver as a Norton source.

    I = V_term (1/Zs + 1/R_term), V_far = I Zs Zl / (A Zl + B + Zs (C Zl + D)),
    where Zl is the far-end pads in parallel with the 100 ohm receiver.
    """
    zs = source.at(f)
    zl = 1 / (1 / RECEIVER_OHM + 1 / far_pads.at(f))
    (a, b, c, d), factor = pair_terms(f, pair)
    norton = 1 / zs + 1 / termination_ohm
    return norton * zs * zl * factor / (a * zl + b + zs * (c * zl + d))


def near_end_gain(f, source, termination_ohm, far_pads, pair=None):
    """V_near / V_term, the same Norton source into the channel's input impedance.

    V_near = I Zs (A Zl + B) / (A Zl + B + Zs (C Zl + D)), where a common scale of the ABCD
    terms cancels.
    """
    zs = source.at(f)
    zl = 1 / (1 / RECEIVER_OHM + 1 / far_pads.at(f))
    (a, b, c, d), _ = pair_terms(f, pair)
    norton = 1 / zs + 1 / termination_ohm
    return norton * zs * (a * zl + b) / (a * zl + b + zs * (c * zl + d))


def far_end_step(taps, units, far_pads, step=STEP, window=WINDOW, gain=far_end_gain, pair=None):
    """Far-end step of a preset: s(t) = sum_k n_k s_k(t) through driver, channel and pads.

    A tap of zero units adds nothing, and gain=near_end_gain gives the step at the near end.
    pair is another channel for the gain, and None keeps the project's own.
    """
    if set(units) != {tap.name for tap in taps}:
        raise ValueError(f"units {sorted(units)} do not name the taps "
                         f"{sorted(tap.name for tap in taps)}")
    f = np.fft.rfftfreq(window, step)
    increments = np.zeros(f.size, dtype=complex)
    for tap in taps:
        if units[tap.name] == 0:
            continue
        on_grid = tap.step_response.at(step * np.arange(window))

        # The step settles, so its increments have compact support and a finite transform.
        delta = np.diff(on_grid, prepend=0.0)
        through = (gain(f, tap.source, tap.termination_ohm, far_pads) if pair is None
                   else gain(f, tap.source, tap.termination_ohm, far_pads, pair=pair))
        increments += units[tap.name] * np.fft.rfft(delta) * through

    # The increments go back too, because the periodic wave folds them onto its period.
    far_increments = np.fft.irfft(increments, window)
    return Wave(0.0, step, np.cumsum(far_increments)), far_increments


def pulse(step_wave, ui=UI):
    """p(t) = s(t) - s(t - T): a one in a run of zeros, over the all-zeros level."""
    shift = int(round(ui / step_wave.step))
    volts = step_wave.volts.copy()
    volts[shift:] -= step_wave.volts[:-shift]
    return Wave(step_wave.start, step_wave.step, volts)


def main_cursor_time(pulse_wave):
    return float(pulse_wave.times()[np.argmax(pulse_wave.volts)])


def cursors(pulse_wave, t_sample, ui=UI):
    """c_k = p(t_sample + k T) for every k inside the waveform, with the index of k = 0."""
    t = pulse_wave.times()
    first = -int(np.floor((t_sample - t[0]) / ui))
    last = int(np.floor((t[-1] - t_sample) / ui))
    k = np.arange(first, last + 1)
    return pulse_wave.at(t_sample + k * ui), -first


def near_cursors(pulse_wave, t_sample, pre, post, ui=UI):
    """c_k = p(t_sample + k T) for -pre <= k <= post inside the waveform, with the index of k = 0.

    These are exactly the values that cursors() gives for the same k.
    """
    t = pulse_wave.times()
    first = -int(np.floor((t_sample - t[0]) / ui))
    last = int(np.floor((t[-1] - t_sample) / ui))
    k = np.arange(max(first, -pre), min(last, post) + 1)
    return pulse_wave.at(t_sample + k * ui), -k[0]


def _shift(pdf, bins):
    """pdf moved by a fractional number of bins, its mass split between neighbours."""
    whole = int(np.floor(bins))
    part = bins - whole
    moved = np.zeros_like(pdf)
    for offset, weight in ((whole, 1 - part), (whole + 1, part)):
        if weight == 0:
            continue
        if offset >= 0:
            moved[offset:] += weight * pdf[:pdf.size - offset]
        else:
            moved[:offset] += weight * pdf[-offset:]
    return moved


def isi_pdf(cursor_values, bin_volts, bins=VOLT_BINS):
    """PDF of X = sum_k b_k c_k / 2 over independent equiprobable b_k = +/-1.

    Each term is the two-point distribution at +/-c_k/2, so the PDF is their convolution.
    Bin bins // 2 holds X = 0.
    """
    pdf = np.zeros(bins)
    pdf[bins // 2] = 1.0

    # Only the bins that hold mass are moved, which gives the same sums as moving them all.
    low, high = bins // 2, bins // 2 + 1
    for c in cursor_values:
        moved = np.zeros(bins)
        reach_low, reach_high = bins, 0
        for shift in (c / 2 / bin_volts, -c / 2 / bin_volts):
            whole = int(np.floor(shift))
            part = shift - whole
            for offset, weight in ((whole, 0.5 * (1 - part)), (whole + 1, 0.5 * part)):
                if weight == 0:
                    continue
                start = max(low, -offset, 0)
                stop = min(high, bins - offset, bins)
                if start >= stop:
                    continue
                moved[start + offset:stop + offset] += weight * pdf[start:stop]
                reach_low = min(reach_low, start + offset)
                reach_high = max(reach_high, stop + offset)
        pdf = moved
        low, high = reach_low, reach_high
        if low >= high:
            break
    return pdf


def dual_dirac(rj, dj, sigmas=JITTER_SIGMAS, points=JITTER_POINTS):
    """Offsets and weights of +/-DJ/2 each convolved with a Gaussian of rms RJ."""
    if rj < 0 or dj < 0 or not (np.isfinite(rj) and np.isfinite(dj)):
        raise ValueError(f"jitter must be finite and not negative (RJ {rj}, DJ {dj})")
    if rj == 0:
        z, mass = np.zeros(1), np.ones(1)
    else:
        edges = np.linspace(-sigmas, sigmas, points + 1)
        z = (edges[:-1] + edges[1:]) / 2
        edges[0], edges[-1] = -np.inf, np.inf
        mass = np.diff(ndtr(edges))
    if dj == 0:
        return rj * z, mass
    return (np.concatenate([rj * z - dj / 2, rj * z + dj / 2]),
            np.concatenate([mass, mass]) / 2)


def lower_quantile(pdf, grid, probability):
    """Lowest y with P(V < y) >= probability."""
    cdf = np.cumsum(pdf)
    index = int(np.searchsorted(cdf, probability))
    return grid[min(index, grid.size - 1)]


def _voltage_bins(pulse_wave, t_main, ui):
    """Bin width and bin voltages of the eye's PDFs, 1.2 times the pulse's whole cursor span."""
    span = np.abs(cursors(pulse_wave, t_main, ui)[0]).sum()
    bin_volts = 1.2 * span / VOLT_BINS
    return bin_volts, bin_volts * (np.arange(VOLT_BINS) - VOLT_BINS // 2)


def _ones(pulse_wave, t_sample, offsets, weights, bin_volts, ui):
    """PDF of a one sampled at t_sample under the jitter, on the eye's bins and not normalised.

    The far cursors' PDF is convolved with every jitter offset's near one, so its transform is
    taken once a phase. This is the full linear convolution, as scipy's fftconvolve gives it.
    """
    pre, post = NEAR_CURSORS
    length = next_fast_len(2 * VOLT_BINS - 1, True)
    values, zero = cursors(pulse_wave, t_sample, ui)
    far = np.ones(values.size, dtype=bool)
    far[max(zero - pre, 0):zero + post + 1] = False
    tail = rfft(isi_pdf(values[far], bin_volts), length)

    ones = np.zeros(VOLT_BINS)
    for tau, weight in zip(offsets, weights):
        window, main_index = near_cursors(pulse_wave, t_sample + tau, pre, post, ui)
        main = window[main_index]
        others = np.delete(window, main_index)
        full = irfft(rfft(isi_pdf(others, bin_volts), length) * tail, length)
        combined = full[VOLT_BINS // 2:VOLT_BINS // 2 + VOLT_BINS]
        ones += weight * _shift(np.clip(combined, 0, None), main / 2 / bin_volts)
    return ones


def statistical_eye(pulse_wave, rj, dj, ber, ui=UI, phases=EYE_PHASES):
    """Vertical opening at BER, at the best sampling phase near the main cursor, under jitter.

    At phase phi the ones are c_0(phi + tau)/2 + X(phi + tau) with tau drawn from the dual-Dirac
    jitter and the bits independent and equiprobable. The zeros mirror the ones, so the opening
    is twice the ones' BER quantile. No voltage noise is added, so the BER is an estimate under
    that jitter alone.
    """
    if not 0 < ber < 0.5:
        raise ValueError(f"BER must lie between 0 and 0.5, got {ber}")
    offsets, weights = dual_dirac(rj, dj)
    t_main = main_cursor_time(pulse_wave)
    bin_volts, grid = _voltage_bins(pulse_wave, t_main, ui)

    best = None
    for phase in ui / 2 * (np.arange(phases) - phases // 2) / phases:
        ones = _ones(pulse_wave, t_main + phase, offsets, weights, bin_volts, ui)
        height = 2 * lower_quantile(ones / ones.sum(), grid, ber)
        if best is None or height > best.height:
            best = StatisticalEye(height=float(height), phase=float(phase), ber=ber, rj=rj, dj=dj)
    return best


def phase_scan(pulse_wave, rj, dj, ber, phases, ui=UI):
    """Opening at BER and error rate at each phase from the main cursor, as statistical_eye has them.

    The error rate is the chance that a one reads below zero, which is also the chance that a
    zero reads above it. Rates below about 1e-15 are the FFT's round-off and not a figure.
    """
    if not 0 < ber < 0.5:
        raise ValueError(f"BER must lie between 0 and 0.5, got {ber}")
    offsets, weights = dual_dirac(rj, dj)
    t_main = main_cursor_time(pulse_wave)
    bin_volts, grid = _voltage_bins(pulse_wave, t_main, ui)
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    if not np.all(np.isfinite(phases)):
        raise ValueError("phases must be finite")
    heights = np.empty(phases.size)
    rates = np.empty(phases.size)
    for index, phase in enumerate(phases):
        ones = _ones(pulse_wave, t_main + phase, offsets, weights, bin_volts, ui)
        ones /= ones.sum()
        heights[index] = 2 * lower_quantile(ones, grid, ber)
        rates[index] = ones[:VOLT_BINS // 2].sum() + ones[VOLT_BINS // 2] / 2
    return heights, rates


def edge_impulses(change, duty_mismatch, length, ui=UI, step=STEP, first=0, even=0):
    """Impulses of weight (b_k - b_(k-1)) / 2 at the edges, on a grid of length samples.

    Edge k sits at (first + k) T + delta_k with delta_k = -duty_mismatch / 4 where k - even is
    even and +duty_mismatch / 4 elsewhere, so even bits last T + duty_mismatch / 2. An impulse
    between two samples is split between them, and the grid wraps round.
    """
    impulses = np.zeros(length)
    for k in np.flatnonzero(change):
        delta = -duty_mismatch / 4 if (k - even) % 2 == 0 else duty_mismatch / 4
        position = ((first + k) * ui + delta) / step
        whole = int(np.floor(position))
        part = position - whole
        impulses[whole % length] += change[k] / 2 * (1 - part)
        impulses[(whole + 1) % length] += change[k] / 2 * part
    return impulses


def periodic_wave(far_increments, bits, duty_mismatch=0.0, ui=UI, step=STEP):
    """Far-end wave of a repeated pattern whose even and odd bits differ in width.

    duty_mismatch is the even UI minus the odd UI. An odd pattern is sent twice so that the
    even and odd positions repeat. The increments of the step are folded onto the period,
    because a periodic input sees the impulse response folded modulo its period.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be a flat run of 0 and 1")
    if bits.all() or not bits.any():
        raise ValueError("a pattern needs both ones and zeros")
    if bits.size % 2:
        bits = np.concatenate([bits, bits])
    samples_per_ui = int(round(ui / step))
    if abs(samples_per_ui * step - ui) > 1e-6 * ui:
        raise ValueError("the UI must be a whole number of steps")
    period = bits.size * samples_per_ui
    if far_increments.size < period:
        raise ValueError("the step response is shorter than one pattern period")

    folded = np.zeros(period)
    whole = far_increments.size // period * period
    folded += far_increments[:whole].reshape(-1, period).sum(axis=0)
    folded[:far_increments.size - whole] += far_increments[whole:]

    symbols = 2.0 * bits - 1
    impulses = edge_impulses(symbols - np.roll(symbols, 1), duty_mismatch, period, ui, step)
    increments = np.fft.irfft(np.fft.rfft(impulses) * np.fft.rfft(folded), period)
    volts = np.cumsum(increments)

    # mean(v) = mean(b) s(inf) / 2 fixes the constant of the running sum
    volts += symbols.mean() * far_increments.sum() / 2 - volts.mean()
    return Wave(0.0, step, volts), bits


def noiseless_eye(far_increments, bits, duty_mismatch=0.0, ui=UI, step=STEP):
    """Eye of the repeated pattern by the lane bench's own definition (dewtap.measure)."""
    wave, repeated = periodic_wave(far_increments, bits, duty_mismatch, ui, step)
    count = np.asarray(bits).size
    t = step * np.arange(3 * wave.volts.size)
    v = np.tile(wave.volts, 3)

    # Bit 0 starts at t = 0, so its centre arrives near the main cursor of a lone pulse.
    step_wave = Wave(0.0, step, np.cumsum(far_increments))
    t_guess = main_cursor_time(pulse(step_wave, ui)) + repeated.size * ui
    sent = np.tile(repeated, 2)[:count]
    t_first = measure.find_delay(t, v, sent, ui, t_guess - ui, t_guess + ui, ui / 32)
    return measure.eye(t, v, sent, t_first, ui)


def wave_after_zeros(far_increments, bits, duty_mismatch=0.0, ui=UI, step=STEP, lead=16,
                     even=0):
    """Far-end wave of bits sent after zeros for all time, bit 0 starting at lead T.

    Before bit 0 the far end sits at -s(inf) / 2, and each edge adds its share of the step.
    Bit even and every second bit from it are the even bits.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 1 or np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be a flat run of 0 and 1")
    samples_per_ui = int(round(ui / step))
    length = 1 << int(np.ceil(np.log2((lead + bits.size + 1) * samples_per_ui
                                      + far_increments.size)))
    symbols = 2.0 * bits - 1
    change = np.diff(symbols, prepend=-1.0)
    impulses = edge_impulses(change, duty_mismatch, length, ui, step, first=lead, even=even)
    increments = np.fft.irfft(np.fft.rfft(impulses) * np.fft.rfft(far_increments, length),
                              length)
    return Wave(0.0, step, np.cumsum(increments) - far_increments.sum() / 2)


def eye_after_zeros(far_increments, bits, first, count, duty_mismatch=0.0, ui=UI, step=STEP):
    """Eye of bits[first:first + count] when all of bits follow a long run of zeros.

    This is the lane bench's start, so it compares with the lane bit for bit. The bits are
    even and odd as counted from bits[first].
    """
    lead = 16
    if first < 0 or first + count > len(bits):
        raise ValueError(f"bits {first} to {first + count} are not all in the {len(bits)} sent")
    wave = wave_after_zeros(far_increments, bits, duty_mismatch, ui, step, lead, even=first)
    t = wave.times()
    step_wave = Wave(0.0, step, np.cumsum(far_increments))
    t_guess = (lead + first) * ui + main_cursor_time(pulse(step_wave, ui))
    sent = np.asarray(bits)[first:first + count]
    t_first = measure.find_delay(t, wave.volts, sent, ui, t_guess - ui, t_guess + ui, ui / 32)
    return measure.eye(t, wave.volts, sent, t_first, ui)


@dataclass(frozen=True)
class EdgeFit:
    """Even/odd mismatch and pulse-width distortion fitted to a wave's crossings."""

    even_odd: float            # mean even UI minus mean odd UI, s
    pulse_width: float         # length of a one-bit minus that of a zero-bit, s
    offset: float              # mean crossing time against the ideal edges, s
    edges: int
    rms: float                 # residual, s


def zero_crossings(t, v):
    """Times where v passes zero, linear between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > 0
    index = np.flatnonzero(above[1:] != above[:-1])
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def edge_fit(t, v, bits, start, first, count, ui=UI, minimum=EDGE_FIT_MINIMUM):
    """Even/odd mismatch M and pulse-width distortion D from the crossings of counted bits.

    Bit i is sampled at start + i T, so the edge into it is ideally at start + (i - 1/2) T. Each
    crossing between bits first and first + count - 1 is modelled as that time plus a common
    offset, minus M / 4 where bit i is even (i - first even) and plus M / 4 where it is odd, and
    minus D / 4 into a one and plus D / 4 into a zero, so even bits last T + M / 2 and one-bits
    T + D / 2 on average. M, D and the offset are fitted by least squares.
    """
    bits = np.asarray(bits)
    if first < 1 or first + count > bits.size:
        raise ValueError(f"bits {first} to {first + count} are not all in the {bits.size} given")
    times = zero_crossings(t, v)
    index = np.rint((times - start) / ui + 0.5).astype(int)
    inside = (index > first) & (index < first + count)
    times, index = times[inside], index[inside]
    sent = np.flatnonzero(bits[first + 1:first + count] != bits[first:first + count - 1])
    sent += first + 1
    if index.size != sent.size or np.any(index != sent):
        raise ValueError(f"{index.size} crossings against {sent.size} sent edges, or a crossing "
                         "where no edge was sent")
    parity = np.where((index - first) % 2 == 0, 1.0, -1.0)
    direction = np.where(bits[index] == 1, 1.0, -1.0)
    if (index.size < minimum or min(np.sum(parity > 0), np.sum(parity < 0)) < 4
            or min(np.sum(direction > 0), np.sum(direction < 0)) < 4):
        raise ValueError(f"{index.size} crossings are too few to fit the even/odd mismatch and "
                         "the pulse-width distortion")
    shift = times - (start + (index - 0.5) * ui)
    design = np.column_stack([np.ones(index.size), -parity / 4, -direction / 4])
    solution, _, rank, _ = np.linalg.lstsq(design, shift, rcond=None)
    if rank < 3:
        raise ValueError("the crossings' parity and direction cannot be told apart")
    residual = shift - design @ solution
    offset, even_odd, pulse_width = (float(value) for value in solution)
    return EdgeFit(even_odd=even_odd, pulse_width=pulse_width, offset=offset,
                   edges=int(index.size), rms=float(np.sqrt(np.mean(residual ** 2))))
