"""Backplane channel: an RLGC pair as a scikit-rf network and its ngspice form."""

import argparse
import io
import os
import tempfile
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq
from skrf.vectorFitting import VectorFitting

# Line per leg and per metre
RESISTANCE_DC = 10.0          # ohm/m, 100 um by 17 um copper trace
RESISTANCE_SKIN = 55.0        # ohm/m at REFERENCE_HZ, grows as sqrt(f)
INDUCTANCE = 330e-9           # H/m, external
CAPACITANCE = 136e-12         # F/m at REFERENCE_HZ
LOSS_TANGENT = 0.025          # at REFERENCE_HZ
DIELECTRIC_LOW_HZ = 1e3
DIELECTRIC_HIGH_HZ = 1e12
REFERENCE_HZ = 1e9

LENGTH = 1.380                # m, gives 14.2 dB at 1 GHz
REFERENCE_OHM = 50.0          # each leg of the 100 ohm pair

# Vector fit
FIT_MAX_HZ = 10e9
FIT_POINTS = 1001
FIT_LOW_HZ = 1e4
FIT_LOW_POINTS = 31           # log spaced up to the first linear point
FIT_REAL_POLES = 2
FIT_COMPLEX_POLES = 10        # conjugate pairs
PASSIVITY_MARGIN = 1e-4       # 0.001 dB

NETLIST_COMMAND = "python3 -m dewtap.channel netlist build/channel/channel.spice"


@dataclass(frozen=True)
class Terms:
    """Skin resistance (ohm/m at REFERENCE_HZ) and loss tangent of a pair of this construction.

    Every function here takes None for the project's own RESISTANCE_SKIN and LOSS_TANGENT.
    """

    resistance_skin: float
    loss_tangent: float


def _terms(terms):
    if terms is None:
        return RESISTANCE_SKIN, LOSS_TANGENT
    return terms.resistance_skin, terms.loss_tangent


def _dielectric_shape(f_hz):
    return (np.log((DIELECTRIC_HIGH_HZ + 1j * f_hz) / (DIELECTRIC_LOW_HZ + 1j * f_hz))
            / np.log(DIELECTRIC_HIGH_HZ / DIELECTRIC_LOW_HZ))


def _dielectric_terms(terms=None):
    _, loss_tangent = _terms(terms)
    shape = _dielectric_shape(REFERENCE_HZ)
    capacitance_delta = loss_tangent * CAPACITANCE / -shape.imag
    capacitance_infinity = CAPACITANCE - capacitance_delta * shape.real
    return capacitance_infinity, capacitance_delta


def resistance(f_hz, terms=None):
    """R(f) = R_dc + R_skin sqrt(f / f_ref), in ohm/m."""
    resistance_skin, _ = _terms(terms)
    return RESISTANCE_DC + resistance_skin * np.sqrt(np.asarray(f_hz, dtype=float) / REFERENCE_HZ)


def series_impedance(f_hz, terms=None):
    """Z = R(f) + j w L + j (R(f) - R_dc), in ohm/m."""
    omega = 2 * np.pi * np.asarray(f_hz, dtype=float)

    # The skin term carries an equal internal reactance, because a resistance
    # growing as sqrt(f) alone is not causal.
    skin = resistance(f_hz, terms) - RESISTANCE_DC
    return resistance(f_hz, terms) + 1j * omega * INDUCTANCE + 1j * skin


def capacitance(f_hz, terms=None):
    """Complex C(f) = C_inf + C_delta ln((f_high + j f) / (f_low + j f)) / ln(f_high / f_low)."""
    capacitance_infinity, capacitance_delta = _dielectric_terms(terms)

    # Wideband Debye dielectric (Djordjevic and Sarkar). Between its corners G
    # grows as f at a constant loss tangent, and Re C falls about 4 % a decade.
    # We keep that small fall because a constant C with G = w C tan(d) gives a
    # pulse that arrives before the line's delay.
    return capacitance_infinity + capacitance_delta * _dielectric_shape(np.asarray(f_hz, dtype=float))


def conductance(f_hz, terms=None):
    """G(f) = -w Im C(f), in S/m."""
    return -2 * np.pi * np.asarray(f_hz, dtype=float) * capacitance(f_hz, terms).imag


def shunt_admittance(f_hz, terms=None):
    """Y = G(f) + j w Re C(f) = j w C(f), in S/m."""
    omega = 2 * np.pi * np.asarray(f_hz, dtype=float)
    return conductance(f_hz, terms) + 1j * omega * capacitance(f_hz, terms).real


def propagation_constant(f_hz, terms=None):
    """gamma = sqrt(Z Y) = alpha + j beta, per metre."""
    return np.sqrt(series_impedance(f_hz, terms) * shunt_admittance(f_hz, terms))


def characteristic_impedance(f_hz, terms=None):
    """Zc = sqrt(Z / Y), in ohm, which is infinite at DC where Y is zero."""
    with np.errstate(divide="ignore"):
        return np.sqrt(series_impedance(f_hz, terms) / shunt_admittance(f_hz, terms))


def _loss_shares(resistance_skin, loss_tangent):
    """Low-loss attenuation of the skin and dielectric terms at REFERENCE_HZ, Np/m.

    alpha_skin = R_skin / 2 Z0 and alpha_dielectric = G Z0 / 2 with Z0 = sqrt(L / C), and
    G = w C tan(d) at REFERENCE_HZ, where Re C is CAPACITANCE for any loss tangent.
    """
    z0 = np.sqrt(INDUCTANCE / CAPACITANCE)
    return (resistance_skin / (2 * z0),
            2 * np.pi * REFERENCE_HZ * CAPACITANCE * loss_tangent * z0 / 2)


def skin_share(terms=None):
    """Share of the skin term in the loss at REFERENCE_HZ that skin and dielectric make."""
    skin, dielectric = _loss_shares(*_terms(terms))
    return float(skin / (skin + dielectric))


def split_terms(share):
    """Terms whose loss at REFERENCE_HZ has the skin share given and the project's attenuation.

    The low-loss shares fix the ratio of R_skin to tan(d), and one common scale on both is
    solved so that Re(gamma) at REFERENCE_HZ, R_dc included, stays exactly the project's.
    None is returned for the project's own share, so that its own terms are used unrounded.
    """
    share = float(share)
    if not 0 <= share <= 1:
        raise ValueError(f"skin share {share} must lie between 0 and 1")
    if share == skin_share():
        return None
    skin, dielectric = _loss_shares(RESISTANCE_SKIN, LOSS_TANGENT)
    total = skin + dielectric
    z0 = np.sqrt(INDUCTANCE / CAPACITANCE)
    per_skin = share * total * 2 * z0
    per_tangent = (1 - share) * total * 2 / (2 * np.pi * REFERENCE_HZ * CAPACITANCE * z0)
    target = propagation_constant(REFERENCE_HZ).real

    def excess(scale):
        terms = Terms(scale * per_skin, scale * per_tangent)
        return propagation_constant(REFERENCE_HZ, terms).real - target

    scale = brentq(excess, 0.0, 4.0, xtol=1e-15, rtol=4 * np.finfo(float).eps)
    return Terms(float(scale * per_skin), float(scale * per_tangent))


def _length(length):
    length = LENGTH if length is None else length
    if not np.isfinite(length) or length < 0:
        raise ValueError(f"channel length {length} m is not a length")
    return length


def delay(length=None, terms=None):
    """Delay of the line at high frequency, in s."""
    capacitance_infinity, _ = _dielectric_terms(terms)
    return _length(length) * np.sqrt(INDUCTANCE * capacitance_infinity)


def _sinh_ratio(x):
    ratio = np.ones_like(x)
    nonzero = x != 0
    ratio[nonzero] = np.sinh(x[nonzero]) / x[nonzero]
    return ratio


def _scaled_sinh_ratio(x):
    """sinh(x) exp(-x) / x = -expm1(-2x) / 2x, which is 1 at x = 0."""
    ratio = np.ones_like(x)
    nonzero = x != 0
    ratio[nonzero] = -np.expm1(-2 * x[nonzero]) / (2 * x[nonzero])
    return ratio


def abcd(f_hz, length=None, terms=None):
    """A = D = cosh(gamma l), B = Zc sinh(gamma l), C = sinh(gamma l) / Zc, shape (n, 2, 2).

    The terms overflow once Re(gamma l) passes about 710, where scaled_abcd still holds.
    """
    length = _length(length)
    impedance = np.atleast_1d(series_impedance(f_hz, terms))
    admittance = np.atleast_1d(shunt_admittance(f_hz, terms))

    # Zc = Z / gamma, so B and C are written with sinh(x) / x to stay finite at DC
    x = np.atleast_1d(propagation_constant(f_hz, terms) * length)
    ratio = _sinh_ratio(x)
    matrix = np.empty((x.size, 2, 2), dtype=complex)
    matrix[:, 0, 0] = np.cosh(x)
    matrix[:, 0, 1] = impedance * length * ratio
    matrix[:, 1, 0] = admittance * length * ratio
    matrix[:, 1, 1] = np.cosh(x)
    return matrix


def scaled_abcd(f_hz, length=None, terms=None):
    """ABCD times exp(-gamma l), and exp(-gamma l), shapes (n, 2, 2) and (n,).

    Both stay finite for any length and loss, and exp(-gamma l) goes to zero where
    the plain terms would overflow. A load's transfer through the line is then
    exp(-gamma l) over the scaled terms.
    """
    length = _length(length)
    f_hz = np.atleast_1d(np.asarray(f_hz, dtype=float))
    if not np.all(np.isfinite(f_hz)) or np.any(f_hz < 0):
        raise ValueError("channel frequencies must be finite and not negative")
    impedance = series_impedance(f_hz, terms)
    admittance = shunt_admittance(f_hz, terms)

    x = propagation_constant(f_hz, terms) * length
    decay = np.exp(-x)
    ratio = _scaled_sinh_ratio(x)
    matrix = np.empty((x.size, 2, 2), dtype=complex)
    matrix[:, 0, 0] = (1 + decay ** 2) / 2
    matrix[:, 0, 1] = impedance * length * ratio
    matrix[:, 1, 0] = admittance * length * ratio
    matrix[:, 1, 1] = matrix[:, 0, 0]
    return matrix, decay


def s_parameters(f_hz, reference_ohm=REFERENCE_OHM, length=None, terms=None):
    """S matrix of one leg, shape (n, 2, 2), against a reference that may vary with frequency.

    The line is symmetric and reciprocal (A = D, AD - BC = 1), so with every ABCD
    term scaled by exp(-gamma l) the denominator stays of order one and
    S21 = 2 exp(-gamma l) / (2 A + B / z0 + C z0) goes to zero instead of inf / inf.
    """
    matrix, decay = scaled_abcd(f_hz, length, terms)
    a, b, c = matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0]
    z0 = np.broadcast_to(np.asarray(reference_ohm), a.shape)
    denominator = 2 * a + b / z0 + c * z0

    s = np.empty_like(matrix)
    s[:, 0, 0] = (b / z0 - c * z0) / denominator
    s[:, 0, 1] = 2 * decay / denominator
    s[:, 1, 0] = s[:, 0, 1]
    s[:, 1, 1] = s[:, 0, 0]
    return s


def network(freqs_hz, length=None, terms=None):
    """One leg as a 2-port skrf.Network referred to 50 ohm, LENGTH long unless given."""
    freqs_hz = np.atleast_1d(np.asarray(freqs_hz, dtype=float))
    frequency = skrf.Frequency.from_f(freqs_hz, unit="hz")
    return skrf.Network(frequency=frequency,
                        s=s_parameters(freqs_hz, length=length, terms=terms),
                        z0=REFERENCE_OHM, name="channel")


def loss_db(f_hz, length=None, terms=None):
    """Insertion loss of the pair at f_hz, positive dB, pads excluded."""
    s21 = network([f_hz], length, terms).s[0, 1, 0]
    return float(-20 * np.log10(np.abs(s21)))


def fit():
    """Vector fit of one leg with the delay taken out of S21 and S12."""
    # S21 falls steeply below 10 MHz, where the skin term goes as sqrt(f), and
    # the linear grid alone left an error of 0.012 at 1 MHz.
    linear = np.linspace(0, FIT_MAX_HZ, FIT_POINTS)
    low = np.geomspace(FIT_LOW_HZ, linear[1], FIT_LOW_POINTS)
    freqs_hz = np.unique(np.concatenate([linear, low]))
    leg = network(freqs_hz)
    advance = np.exp(2j * np.pi * freqs_hz * delay())
    s = leg.s.copy()
    s[:, 0, 1] *= advance
    s[:, 1, 0] *= advance
    leg.s = s

    # enforce_dc puts the DC point on the constant term, which left an error
    # of 0.02 to 0.04 in the fitted S11 across the band, so it is off here.
    fitting = VectorFitting(leg)
    with warnings.catch_warnings():
        warnings.filterwarnings("ignore", message="The fitted network is passive, but")
        fitting.vector_fit(n_poles_real=FIT_REAL_POLES, n_poles_cmplx=FIT_COMPLEX_POLES,
                           init_pole_spacing="lin", enforce_dc=False)

    # At DC the leg is a series resistance whose even mode reflects fully, so
    # its largest singular value is exactly 1 and the fit overshoots it by up
    # to 3e-5 below 10 kHz. skrf's passivity enforcement samples too coarsely
    # for so narrow a band, so the model is scaled down by a margin instead.
    fitting.residues *= 1 - PASSIVITY_MARGIN
    fitting.constant_coeff *= 1 - PASSIVITY_MARGIN
    if not fitting.is_passive():
        raise RuntimeError(f"channel fit is not passive below {fitting.passivity_test()[-1, 1]:.3g} Hz")
    return fitting


def pole_count(fitting):
    real = np.count_nonzero(fitting.poles.imag == 0)
    return real + 2 * (fitting.poles.size - real)


def write_netlist(path):
    """Write the ngspice channel: fitted leg, lossless delay line, both legs."""
    fitting = fit()
    with tempfile.TemporaryDirectory() as scratch:
        fitted_path = os.path.join(scratch, "fit.spice")
        fitting.write_spice_subcircuit_s(fitted_path, fitted_model_name="channel_fit")
        fitted = Path(fitted_path).read_text()

    # skrf's own banner goes, the subcircuit stays as written
    fitted_lines = [line for line in fitted.splitlines()
                    if not line.startswith("* EQUIVALENT CIRCUIT")
                    and not line.startswith("* Created using")]

    text = io.StringIO()
    text.write(f"* Generated by: python3 -m dewtap.channel netlist {path}\n")
    text.write("* Do not edit. Change dewtap/channel.py and run the command again.\n")
    text.write(f"* Backplane pair, {LENGTH} m, {loss_db(REFERENCE_HZ):.2f} dB at 1 GHz, pads excluded\n")
    text.write(f"* Vector fit to {FIT_MAX_HZ / 1e9:g} GHz, {pole_count(fitting)} poles, "
               f"delay {delay() * 1e9:.4f} ns in the T line\n")
    text.write("\n".join(fitted_lines).strip("*\n") + "\n\n")

    # Lossless T line at 50 ohm, so the fitted part sees its own reference.
    # The output port's own reflection arrives two delays late in this form.
    # It is more than 30 dB down above 100 MHz, and with 200 fF at both ends
    # the far-end pulse still matched the line's within 0.1 % of its peak.
    text.write(".subckt channel_leg in out\n")
    text.write("xfit in mid channel_fit\n")
    text.write(f"tdelay mid 0 out 0 z0={REFERENCE_OHM:g} td={delay():.6e} rel=10\n")
    text.write(".ends channel_leg\n\n")

    text.write(".subckt channel inp inn outp outn\n")
    text.write("xlegp inp outp channel_leg\n")
    text.write("xlegn inn outn channel_leg\n")
    text.write(".ends channel\n")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.getvalue())
    return fitting


def plot(path):
    """Insertion loss against frequency, 1 GHz marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freqs_hz = np.linspace(10e6, 6e9, 600)
    loss = -20 * np.log10(np.abs(network(freqs_hz).s[:, 1, 0]))
    loss_reference = loss_db(REFERENCE_HZ)

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(freqs_hz / 1e9, loss, color="tab:blue")
    axes.plot([1.0], [loss_reference], "o", color="tab:red")
    axes.annotate(f"{loss_reference:.2f} dB at 1 GHz", (1.0, loss_reference),
                  xytext=(1.3, loss_reference - 4))
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Insertion loss (dB)")
    axes.set_title("Backplane pair, pads excluded")
    axes.set_xlim(0, 6)
    axes.set_ylim(0, None)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dewtap.channel")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlist", help="write the ngspice channel").add_argument("path")
    commands.add_parser("plot", help="plot the insertion loss").add_argument("path")
    arguments = parser.parse_args(argv)

    if arguments.command == "netlist":
        fitting = write_netlist(arguments.path)
        print(f"{arguments.path}: {pole_count(fitting)} poles, "
              f"fit rms error {fitting.get_rms_error():.2e}")
    else:
        plot(arguments.path)
        print(arguments.path)


if __name__ == "__main__":
    main()
