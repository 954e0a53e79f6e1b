import pathlib
import subprocess

import numpy as np
import pytest

from dewtap import channel, model, prbs

UI = model.UI
STEP = model.STEP
FREQS = np.geomspace(1e6, 1e11, 101)


def resistive(ohms):
    return model.impedance(FREQS, np.full(FREQS.size, ohms, dtype=complex))


def open_pads():
    return resistive(1e12)


def ideal_step(amplitude, delay=100e-12, length=4e-9):
    t = STEP * np.arange(int(length / STEP))
    return model.Wave(0.0, STEP, amplitude * (t >= delay))


def triangle(amplitude, t_peak=5e-9, span=20e-9):
    """A pulse that is zero at every cursor but the main one."""
    t = STEP * np.arange(int(span / STEP))
    return model.Wave(0.0, STEP, amplitude * np.clip(1 - np.abs(t - t_peak) / UI, 0, None))


# far end

def test_dc_gain_through_the_pair():
    # At DC each leg is R_dc l in series, so with Zs = 100 ohm, a 100 ohm termination and an
    # open far-end pad, V_far / V_term = 2 * 100 * 100 / (100 + 2 R + 100) = 100 / (100 + R).
    series = channel.RESISTANCE_DC * channel.LENGTH
    gain = model.far_end_gain(np.array([0.0]), resistive(100.0), 100.0, open_pads())
    assert gain[0].real == pytest.approx(100 / (100 + series), rel=1e-6)
    assert abs(gain[0].imag) < 1e-9


def test_preset_weights_and_signs():
    # Per-unit steps of +25 mV (main) and -25 mV (pre, post) at P2 give (21 - 3 - 8) x 25 mV
    # at the near end at DC. A factor of 2 or a lost sign of the cross-wired taps changes it.
    source = resistive(100.0)
    taps = [model.Tap("pre", ideal_step(-0.025), source, 100.0),
            model.Tap("main", ideal_step(0.025, delay=600e-12), source, 100.0),
            model.Tap("post", ideal_step(-0.025, delay=1100e-12), source, 100.0)]
    units = dict(zip(("pre", "main", "post"), model.PRESETS["P2"]))
    step, increments = model.far_end_step(taps, units, open_pads())
    series = channel.RESISTANCE_DC * channel.LENGTH
    assert increments.sum() == pytest.approx(0.25 * 100 / (100 + series), rel=1e-6)

    doubled, _ = model.far_end_step(taps, {name: 2 * n for name, n in units.items()},
                                    open_pads())
    assert np.allclose(doubled.volts, 2 * step.volts, atol=1e-9)


def test_taps_add_linearly():
    source = resistive(100.0)
    main = ideal_step(0.025)
    post = ideal_step(-0.025, delay=600e-12)
    both = model.Wave(0.0, STEP, 3 * main.volts + post.volts)
    split, _ = model.far_end_step([model.Tap("main", main, source, 100.0),
                                   model.Tap("post", post, source, 100.0)],
                                  {"main": 3, "post": 1}, open_pads())
    whole, _ = model.far_end_step([model.Tap("main", both, source, 100.0)], {"main": 1},
                                  open_pads())
    assert np.allclose(split.volts, whole.volts, atol=1e-9)


def test_units_must_name_the_taps():
    tap = model.Tap("main", ideal_step(0.025), resistive(100.0), 100.0)
    with pytest.raises(ValueError, match="do not name the taps"):
        model.far_end_step([tap], {"mian": 21}, open_pads())


# statistical eye

def test_single_cursor_gives_its_own_height():
    eye = model.statistical_eye(triangle(0.2), rj=0.0, dj=0.0, ber=1e-12)
    assert eye.height == pytest.approx(0.2, abs=2e-4)
    assert eye.phase == 0.0


def test_dual_dirac_closes_a_triangle_by_dj_over_t():
    # At offset tau the main cursor is A (1 - |tau| / T) and one neighbour A |tau| / T, so the
    # opening is A (1 - 2 |tau| / T), which is A (1 - DJ / T) for Diracs at +/-DJ/2.
    eye = model.statistical_eye(triangle(0.2), rj=0.0, dj=50e-12, ber=1e-12)
    assert eye.height == pytest.approx(0.2 * (1 - 50e-12 / UI), abs=3e-4)


def test_random_jitter_reads_at_the_ber():
    # A Gaussian offset tau on a triangle lowers a one by 2 A |tau| / T when its neighbour on
    # the far side of tau is a zero, half the time, so the BER is Q(z) and z = 3.09 at 1e-3.
    # The jitter grid's cells are 0.48 sigma wide, which allows 1 mV here.
    sigma = 5e-12
    eye = model.statistical_eye(triangle(0.2), rj=sigma, dj=0.0, ber=1e-3)
    assert eye.height == pytest.approx(0.2 * (1 - 2 * 3.09 * sigma / UI), abs=1e-3)


def test_isi_pdf_of_two_cursors():
    bin_volts = 0.001
    pdf = model.isi_pdf([0.2, 0.1], bin_volts, bins=1001)
    centre = 500
    atoms = {centre + 150: 0.25, centre + 50: 0.25, centre - 50: 0.25, centre - 150: 0.25}
    assert np.flatnonzero(pdf).tolist() == sorted(atoms)
    assert all(pdf[index] == pytest.approx(mass) for index, mass in atoms.items())


def test_dual_dirac_moments():
    offsets, weights = model.dual_dirac(2e-12, 10e-12)
    assert weights.sum() == pytest.approx(1.0)
    assert np.sum(weights * offsets) == pytest.approx(0.0, abs=1e-18)
    variance = np.sum(weights * offsets ** 2)
    assert variance == pytest.approx((2e-12) ** 2 + (5e-12) ** 2, rel=0.02)


# noiseless eye

def test_noiseless_eye_of_an_ideal_channel():
    increments = np.zeros(2 ** 18)
    increments[3000] = 0.3
    eye = model.noiseless_eye(increments, prbs.prbs7(127))
    assert eye.height == pytest.approx(0.3, rel=1e-6)


def test_duty_mismatch_narrows_the_noiseless_eye():
    # Edges move by +/-mismatch / 4, so the eye is closed over mismatch / 2 of the UI.
    increments = np.zeros(2 ** 18)
    increments[3000] = 0.3
    mismatch = 125e-12
    eye = model.noiseless_eye(increments, prbs.prbs7(127), duty_mismatch=mismatch)
    assert eye.height == pytest.approx(0.3, rel=1e-6)
    assert eye.width_ui == pytest.approx(1 - mismatch / 2 / UI, abs=1.5 / 64)
    flat = model.noiseless_eye(increments, prbs.prbs7(127))
    assert flat.width_ui > eye.width_ui + 0.1


def test_periodic_wave_mean_follows_the_pattern():
    increments = np.zeros(2 ** 18)
    increments[3000:3010] = 0.05
    wave, bits = model.periodic_wave(increments, prbs.prbs7(127))
    assert bits.size == 254
    assert wave.volts.mean() == pytest.approx((2 * bits.mean() - 1) * 0.5 / 2, rel=1e-9)


# edges from a simulation

def edge_wave(amplitude, sign=1.0):
    t = np.arange(0, 9e-9, 2e-12)
    v = 0.01 + sign * amplitude * (np.clip((t - 1.1e-9) / 50e-12, 0, 1)
                                   - np.clip((t - 5.1e-9) / 50e-12, 0, 1))
    return model.uniform(t, v)


def test_step_keeps_the_sign_of_a_cross_wired_tap():
    wave = edge_wave(0.1, sign=-1.0)
    rising = model.step_response(wave, 1.0e-9, True, 3e-9)
    falling = model.step_response(wave, 5.0e-9, False, 3e-9)
    step = model.tap_step(rising, falling, 4)
    assert step.volts[-1] == pytest.approx(-0.025, rel=1e-6)


def test_unsettled_edge_raises():
    t = np.arange(0, 9e-9, 2e-12)
    v = np.where(t > 1e-9, (t - 1e-9) * 1e7, 0.0)
    with pytest.raises(ValueError, match="not settled"):
        model.step_response(model.uniform(t, v), 1.0e-9, True, 3e-9)


def test_garbled_waveforms_raise():
    t = np.linspace(0, 1e-9, 10)
    with pytest.raises(ValueError, match="non-finite"):
        model.uniform(t, np.where(t > 5e-10, np.nan, 0.0))
    with pytest.raises(ValueError, match="forward"):
        model.uniform(t[::-1], np.zeros(10))
    with pytest.raises(ValueError, match="one length"):
        model.uniform(t, np.zeros(9))
    with pytest.raises(ValueError, match="inside the waveform"):
        model.step_response(model.uniform(t, np.zeros(10)), 0.5e-9, True)


def test_garbled_impedances_raise():
    with pytest.raises(ValueError, match="passive"):
        model.impedance(FREQS, np.full(FREQS.size, -50.0))
    with pytest.raises(ValueError, match="rising"):
        model.impedance(FREQS[::-1], np.full(FREQS.size, 50.0))
    with pytest.raises(ValueError, match="non-finite"):
        model.impedance(FREQS, np.full(FREQS.size, np.inf))


def test_garbled_jitter_and_ber_raise():
    with pytest.raises(ValueError, match="jitter"):
        model.dual_dirac(-1e-12, 0.0)
    with pytest.raises(ValueError, match="BER"):
        model.statistical_eye(triangle(0.2), 0.0, 0.0, ber=0.0)
    with pytest.raises(ValueError, match="0 and 1"):
        model.periodic_wave(np.zeros(2 ** 18), [0, 1, 2, 1])


# block benches

@pytest.fixture(scope="module")
def pulses():
    import importlib.util
    import pathlib

    path = pathlib.Path(__file__).resolve().parents[1] / "benches/pulses.py"
    spec = importlib.util.spec_from_file_location("pulses", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


BLOCKS = """
.subckt bias iref ib_line ib_drv
+ ib_dcc vcm vdd vss
xm ib_line iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 $ mirror
.ends bias
"""


def test_ports_across_continuation_lines(pulses):
    assert pulses.subckt_ports(BLOCKS, "bias") == ["iref", "ib_line", "ib_drv", "ib_dcc", "vcm",
                                                   "vdd", "vss"]
    with pytest.raises(pulses.BenchError, match="no subcircuit"):
        pulses.subckt_ports(BLOCKS, "dcc")


def test_unused_bias_outputs_get_a_load(pulses):
    lines = pulses.bias_lines(BLOCKS, "bias_pre", {"iref": "iref_pre", "ib_drv": "ib_drv_pre"})
    assert lines[0] == "ibias_pre vdd iref_pre 100u"
    assert lines[1] == ("xbias_pre iref_pre bias_pre_ib_line ib_drv_pre bias_pre_ib_dcc "
                        "bias_pre_vcm vdd 0 bias")
    loads = [line.split()[1] for line in lines[2:]]
    assert loads == ["bias_pre_ib_line", "bias_pre_ib_dcc"]


def test_unknown_ports_fail(pulses):
    with pytest.raises(pulses.BenchError, match="port ib_dcc"):
        pulses.instance(BLOCKS, "xb", "bias", {"iref": "a", "ib_line": "b", "ib_drv": "c",
                                              "vcm": "d", "vdd": "vdd", "vss": "0"})
    with pytest.raises(pulses.BenchError, match="no port ib_mux"):
        pulses.instance(BLOCKS, "xb", "bias", {"iref": "a", "ib_line": "b", "ib_drv": "c",
                                              "ib_dcc": "e", "vcm": "d", "vdd": "vdd",
                                              "vss": "0", "ib_mux": "f"})


def test_even_and_odd_ui(pulses):
    rises = [1.00e-9, 2.00e-9, 3.00e-9, 4.00e-9]
    falls = [1.46e-9, 2.46e-9, 3.46e-9, 4.46e-9]
    assert pulses.even_odd_mismatch(rises, falls) == pytest.approx(-80e-12)
    assert pulses.even_odd_mismatch(falls, [t + 1e-9 for t in rises]) == pytest.approx(80e-12)
    with pytest.raises(pulses.BenchError, match="does not toggle"):
        pulses.even_odd_mismatch(rises, [0.5e-9])


def test_echoed_figures_must_all_be_there(pulses):
    log = "edge noise = 0.0024\nedge slew = 2.2e10\nedge crossing = \n"
    assert pulses.echoed(log, ["noise", "slew"]) == {"noise": 0.0024, "slew": 2.2e10}
    with pytest.raises(pulses.BenchError, match="no value for crossing"):
        pulses.echoed(log, ["crossing"])


def test_even_bits_take_the_duty_mismatch():
    # Alternating bits with the ones on even positions: the ones last T + mismatch / 2.
    increments = np.zeros(2 ** 18)
    increments[3000] = 0.3
    for mismatch in (100e-12, -60e-12):
        wave, _ = model.periodic_wave(increments, [1, 0] * 4, duty_mismatch=mismatch)
        high = np.count_nonzero(wave.volts > 0) * STEP / 4
        assert high == pytest.approx(UI + mismatch / 2, abs=2 * STEP)


def echo_channel():
    # 0.2 V at once and an echo of 0.1 V twenty UI later, on the 1 ps grid
    increments = np.zeros(2 ** 18)
    increments[3000] = 0.2
    increments[3000 + 20 * 500] = 0.1
    return increments


def test_eye_after_zeros_sees_the_zeros_in_its_echo():
    # Within 20 UI of the start every echo comes from the zeros before, so the levels are
    # +/-0.1 - 0.05 and the opening is 0.2 V. Later the echo is a random bit and it is 0.1 V.
    bits = prbs.prbs7(100)
    early = model.eye_after_zeros(echo_channel(), bits, first=0, count=20)
    late = model.eye_after_zeros(echo_channel(), bits, first=20, count=60)
    assert early.height == pytest.approx(0.2, abs=1e-9)
    assert late.height == pytest.approx(0.1, abs=1e-9)


def test_wave_after_zeros_starts_at_the_zeros_level():
    wave = model.wave_after_zeros(echo_channel(), prbs.prbs7(40), lead=16)
    assert wave.volts[0] == pytest.approx(-0.15, abs=1e-9)


def test_eye_after_zeros_counts_even_bits_from_the_first_counted():
    increments = np.zeros(2 ** 18)
    increments[3000] = 0.3
    bits = [0, 0, 0] + [1, 0] * 20
    wave = model.wave_after_zeros(increments, bits, duty_mismatch=100e-12, lead=16, even=3)
    counted = wave.volts[(16 + 3) * 500 + 3000:(16 + 43) * 500 + 3000]
    high = np.count_nonzero(counted > 0) * STEP / 20
    assert high == pytest.approx(UI + 50e-12, abs=2 * STEP)


def test_counted_bits_must_have_been_sent():
    with pytest.raises(ValueError, match="not all in"):
        model.eye_after_zeros(echo_channel(), prbs.prbs7(50), first=10, count=60)


def test_a_settling_duty_is_extrapolated(pulses):
    # High times 470 - 10 (0.9)^k ps in 1 ns periods settle to a mismatch of -60 ps.
    rises = [k * 1e-9 for k in range(6)]
    falls = [k * 1e-9 + (470 - 10 * 0.9 ** k) * 1e-12 for k in range(6)]
    assert pulses.even_odd_mismatch(rises, falls) == pytest.approx(-60e-12, abs=1e-15)


def test_a_duty_that_runs_away_fails(pulses):
    rises = [k * 1e-9 for k in range(6)]
    falls = [k * 1e-9 + (450 + 2 * k * k) * 1e-12 for k in range(6)]
    with pytest.raises(pulses.BenchError, match="not settled"):
        pulses.even_odd_mismatch(rises, falls)


CLOCK_BLOCKS = """
.subckt bias iref ib_clk ib_mux ib_line ib_rep ib_pre ib_main ib_post ib_drv ib_dac ib_ref ib_mult
+ ib_dcc vcm vdd vss
.ends bias
.subckt tune_dac code0 code1 code2 code3 code4 code5 half vcm vtune ibias vdd vss
.ends tune_dac
.subckt dcc ck code0 code1 code2 code3 code4 half vtune ibias cko vdd vss
.ends dcc
.subckt clk_cml ck ckp ckn ibias vdd vss
.ends clk_cml
.subckt cml_mux2 d0 d1 ckp ckn outp outn ibias vdd vss
.ends cml_mux2
.subckt delay_line inp inn t0p t0n t2p t2n t4p t4n vtune ibias vdd vss
.ends delay_line
"""


def clock_decks(pulses, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CLOCK_BLOCKS)
    codes = pulses.Codes((3, 21, 8), 42, 1, 26, 1)
    return [pulses.clock_deck(tmp_path / "header.spice", netlist, codes, transient).splitlines()
            for transient in (True, False)]


def test_crossing_sweeps_close_in_to_a_microvolt(pulses, tmp_path):
    _, noise = clock_decks(pulses, tmp_path)
    sweeps = [k for k, line in enumerate(noise) if line.startswith("dc vclk")]
    assert [noise[k].split()[-1] for k in sweeps] == ["100m", "10000u", "1000u", "100u", "10u", "1u"]
    widths = [line.split()[-1] for line in noise if line.startswith("let high = crossing + ")]
    assert widths == ["100000u", "10000u", "1000u", "100u", "10u"]
    assert noise.index("alter vclk dc = $&crossing") > sweeps[-1]


def test_clock_transient_stays_on_the_default_solver(pulses, tmp_path):
    transient, _ = clock_decks(pulses, tmp_path)
    for option in pulses.TRANSIENT_OPTIONS + pulses.SHUNT_OPTIONS:
        assert option not in transient


def test_klu_deck_tries_the_shunt_before_the_default_solver(pulses, tmp_path, monkeypatch):
    logs = ["Warning: source stepping failed\n",
            "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"x\"\n",
            "No. of Data Rows : 59\n"]
    decks = []

    def fake_run(command, cwd, capture_output, text):
        decks.append((pathlib.Path(cwd) / command[-1]).read_text())
        return subprocess.CompletedProcess(command, 1 if len(decks) < 3 else 0, logs[len(decks) - 1], "")

    monkeypatch.setattr(pulses.subprocess, "run", fake_run)
    deck = "\n".join([".control", *pulses.OP_OPTIONS, *pulses.TRANSIENT_OPTIONS, "tran 1p 1n", ".endc"])
    code, _, failed, _ = pulses.ngspice(tmp_path, "lane", deck)
    assert code == 0 and not failed and len(decks) == 3
    assert "option noopiter" in decks[0] and "option noopiter" not in decks[1]
    assert "rshunt" not in decks[0] + decks[1]
    assert "option klu\noption rshunt=1e12" in decks[2] and "option noopiter" in decks[2]
