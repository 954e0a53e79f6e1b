import importlib.util
import json
import pathlib

import numpy as np
import pytest

from dewtap import api, channel, model

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
UI = model.UI
ZERO = api.Channel(length=0.0)


def synthetic():
    spec = importlib.util.spec_from_file_location("synthetic", ROOT / "tests/cases/api/synthetic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SYNTHETIC = synthetic()
UNIT = SYNTHETIC.UNIT_VOLTS


@pytest.fixture(scope="module")
def files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("params")
    return {"exponential": SYNTHETIC.write(folder / "exponential.npz"),
            "ramp": SYNTHETIC.write(folder / "ramp.npz", SYNTHETIC.ramp, rj=20e-12, dj=40e-12),
            "jittered": SYNTHETIC.write(folder / "jittered.npz", rj=1.5e-12, dj=0.6e-12),
            "ss": SYNTHETIC.write(folder / "ss.npz", corner="ss_100C_1v71")}


@pytest.fixture(scope="module")
def exponential(files):
    return api.Lane(CORNER, files["exponential"])


@pytest.fixture(scope="module")
def ramp(files):
    return api.Lane(CORNER, files["ramp"])


def rewrite(source, target, drop=(), **replace):
    """A copy of a parameter file with arrays dropped or replaced."""
    with np.load(source, allow_pickle=False) as archive:
        arrays = {name: archive[name] for name in archive.files if name not in drop}
    arrays.update(replace)
    np.savez(target, **arrays)
    return target


def stamp_of(path):
    with np.load(path, allow_pickle=False) as archive:
        return json.loads(str(archive["stamp"]))


# channel

def test_default_channel_is_the_benches():
    pair = api.Channel()
    freqs = np.linspace(0, 50e9, 501)
    assert pair.length == channel.LENGTH and pair.terms is None
    assert pair.skin_share == channel.skin_share()
    assert np.array_equal(pair.network(freqs).s, channel.network(freqs).s)
    assert pair.loss_db == channel.loss_db(channel.REFERENCE_HZ)
    assert api.Channel(skin_share=channel.skin_share()) == pair


def test_zero_length_channel_is_a_through():
    assert ZERO.loss_db == pytest.approx(0.0, abs=1e-9)


def test_loss_grows_with_length():
    # 14.2 dB at 1.38 m, so twice the length gives about twice the loss
    single = api.Channel().loss_db
    assert single == pytest.approx(14.2, abs=0.05)
    assert api.Channel(length=2 * channel.LENGTH).loss_db / single == pytest.approx(2.0, abs=0.02)


def test_skin_share_keeps_the_1ghz_loss():
    shares = (0.0, 0.3, 0.7, 1.0)
    pairs = [api.Channel(skin_share=share) for share in shares]
    target = channel.propagation_constant(channel.REFERENCE_HZ).real
    for share, pair in zip(shares, pairs):
        assert channel.skin_share(pair.terms) == pytest.approx(share, abs=1e-12)
        assert channel.propagation_constant(channel.REFERENCE_HZ, pair.terms).real == \
            pytest.approx(target, rel=1e-12)
        assert pair.loss_db == pytest.approx(api.Channel().loss_db, abs=0.01)
    assert pairs[0].terms.resistance_skin == 0 and pairs[-1].terms.loss_tangent == 0

    # The dielectric's loss grows as f and the skin's as sqrt(f), so more skin is less loss
    # at 3 GHz and more at 300 MHz.
    at_3ghz = [channel.loss_db(3e9, pair.length, pair.terms) for pair in pairs]
    assert all(high > low for high, low in zip(at_3ghz, at_3ghz[1:]))
    assert at_3ghz[0] - at_3ghz[-1] > 10
    at_300mhz = [channel.loss_db(300e6, pair.length, pair.terms) for pair in pairs]
    assert all(low < high for low, high in zip(at_300mhz, at_300mhz[1:]))


@pytest.mark.parametrize("length", [-0.1, float("nan"), float("inf"), "long"])
def test_bad_length_fails(length):
    with pytest.raises(ValueError, match="length"):
        api.Channel(length=length)


@pytest.mark.parametrize("share", [-0.01, 1.01, float("nan"), "half"])
def test_bad_skin_share_fails(share):
    with pytest.raises(ValueError, match="skin share"):
        api.Channel(skin_share=share)


def gains(pair):
    freqs = np.geomspace(1e6, 1e11, 41)
    source = model.impedance(freqs, 1 / (1 / 100 + 2j * np.pi * freqs * 300e-15))
    pads = model.impedance(freqs, 1 / (1e-9 + 2j * np.pi * freqs * 250e-15))
    f = np.fft.rfftfreq(2 ** 16, 8e-12)
    return (model.far_end_gain(f, source, 100.0, pads, pair=pair),
            model.near_end_gain(f, source, 100.0, pads, pair=pair))


def test_scaled_terms_give_the_benches_gain():
    far, near = gains(None)
    for pair in (api.Channel(length=channel.LENGTH + 0.0), api.Channel(skin_share=0.5148)):
        scaled_far, scaled_near = gains(pair)
        assert np.allclose(scaled_far, far, rtol=0, atol=1e-4 * np.abs(far).max())
        assert np.allclose(scaled_near, near, rtol=0, atol=1e-4 * np.abs(near).max())


def test_long_channel_gain_stays_finite():
    # At 20 m, cosh(gamma l) passes the double range at the top of this grid. The scaled terms
    # give a far end that falls to zero there and the DC divider through 2 R_dc l.
    far, near = gains(api.Channel(length=20.0))
    assert np.all(np.isfinite(far)) and np.all(np.isfinite(near))
    assert np.abs(far[-100:]).max() < 1e-100
    assert np.abs(far[0]) == pytest.approx(100 / (100 + 2 * channel.RESISTANCE_DC * 20.0 / 2),
                                           rel=1e-3)


# presets

def test_presets_by_name_and_units():
    assert api.preset_units("P2") == (3, 21, 8)
    assert api.preset_units((0, 22, 10)) == model.PRESETS["P3"]
    assert api.preset_name((0, 22, 10)) == "P3" and api.preset_name((1, 25, 6)) == "1/25/6"


@pytest.mark.parametrize("preset", ["P4", "p2", (0, 31, 0), (8, 16, 8), (0, 16, 16), (0, 32.0, 0),
                                    (0, 32), (True, 31, 0), 2])
def test_bad_preset_fails(preset):
    with pytest.raises(ValueError, match="preset|units"):
        api.preset_units(preset)


# eye, cursors and bathtub

def test_preset_swap_changes_the_sign_of_the_first_post_cursor(exponential):
    # A lone tap's pulse has c_1 = c_0 / 4. P3 adds 10 post units one UI late, so
    # c_1 = 0.75 a (22 / 4 - 10) = -3.375 a against c_0 = 16.5 a.
    values, main = exponential.cursors("P0", ZERO)
    assert values[main] == pytest.approx(24 * UNIT, rel=1e-6)
    assert values[main + 1] / values[main] == pytest.approx(0.25, abs=1e-6)
    values, main = exponential.cursors("P3", ZERO)
    assert values[main] == pytest.approx(16.5 * UNIT, rel=1e-6)
    assert values[main + 1] / values[main] == pytest.approx(-3.375 / 16.5, abs=1e-6)
    values, main = exponential.cursors("P2", ZERO)
    assert values[main - 1] == pytest.approx(-2.25 * UNIT, rel=1e-6)


@pytest.mark.parametrize("preset, height", [("P0", 16), ("P1", 19), ("P2", 10), ("P3", 12)])
def test_eye_height_in_closed_form(exponential, preset, height):
    # Without jitter the opening is c_0 less the sum of every other |c_k|: P0 32 a (1 - 2/4),
    # P1 19.5 a - 0.5 a, P2 15.1875 a - 2.25 a - 2.9375 a, P3 16.5 a - 4.5 a. The PDF's bins
    # make it a few bins pessimistic.
    eye = exponential.eye(preset, ZERO)
    assert eye.height == pytest.approx(height * UNIT, rel=5e-3)
    assert eye.height <= height * UNIT
    assert eye.units == api.preset_units(preset) and eye.preset == preset
    assert (eye.rj, eye.dj) == (0.0, 0.0)


def test_eye_by_units_is_the_eye_by_name(exponential):
    by_name = exponential.eye("P3", ZERO)
    by_units = exponential.eye((0, 22, 10), ZERO)
    assert (by_units.height, by_units.width, by_units.phase) == \
        (by_name.height, by_name.width, by_name.phase)


def test_eye_is_the_models_statistical_eye(files):
    lane = api.Lane(CORNER, files["jittered"])
    eye = lane.eye("P2")
    reference = model.statistical_eye(lane.pulse("P2"), 1.5e-12, 0.6e-12, api.BER)
    assert (eye.height, eye.phase) == (reference.height, reference.phase)
    assert (eye.rj, eye.dj, eye.rj_band_hz) == (1.5e-12, 0.6e-12, (1.2e6, 30e9))
    assert "RJ 1.5 ps rms (1.2 MHz to 30 GHz), DJ 0.6 ps pp" in eye.summary()


def discrete_rate(phase, rj, dj):
    """The triangle's error rate under the model's own dual-Dirac points.

    A one sampled x from the peak reads c_0 / 2 - c_1 / 2 = A (1 - 2 |x| / T) / 2 against an
    adjacent zero, so it errs with that zero's chance of one half once |x| passes T / 2.
    """
    offsets, weights = model.dual_dirac(rj, dj)
    return 0.5 * weights[np.abs(phase + offsets) > UI / 2].sum()


def test_bathtub_of_a_triangle_pulse(ramp):
    phases = np.arange(-400e-12, 401e-12, 20e-12)
    tub = ramp.bathtub("P0", ZERO, phases=phases)
    assert np.array_equal(tub.phase, phases)
    assert (tub.rj, tub.dj) == (20e-12, 40e-12)
    expected = np.array([discrete_rate(phase, 20e-12, 40e-12) for phase in phases])
    floor = expected < 1e-14
    assert np.all(tub.ber[floor] < 1e-14)
    assert np.allclose(tub.ber[~floor], expected[~floor], rtol=1e-4, atol=0)
    assert tub.ber[np.isclose(phases, 0, atol=1e-15)][0] < 1e-15
    assert tub.ber[np.isclose(phases, 200e-12, rtol=0, atol=1e-15)][0] == \
        pytest.approx(1.1247e-2, rel=1e-3)


def test_eye_width_of_a_triangle_pulse(ramp):
    eye = ramp.eye("P0", ZERO)
    fine = np.arange(-300e-12, 300e-12, 0.05e-12)
    open_phases = fine[[discrete_rate(phase, 20e-12, 40e-12) < api.BER for phase in fine]]
    expected = (open_phases[-1] - open_phases[0]) / UI
    assert expected == pytest.approx(0.377, abs=0.002)
    assert eye.width == pytest.approx(expected, abs=1.5e-12 / UI)
    assert eye.phase == 0.0


def test_closed_eye_has_no_width(exponential):
    # P0 through four times the channel leaves no opening
    eye = exponential.eye("P0", api.Channel(length=4 * channel.LENGTH))
    assert eye.height < 0 and eye.width == 0.0


def test_bad_bathtub_and_ber_fail(exponential):
    with pytest.raises(ValueError, match="three points"):
        exponential.bathtub("P0", ZERO, points=2)
    with pytest.raises(ValueError, match="BER"):
        exponential.eye("P0", ZERO, ber=0.0)
    with pytest.raises(TypeError, match="Channel"):
        exponential.eye("P0", 1.38)


# sweep

def test_sweep_over_length_picks_the_best_preset(exponential):
    points = exponential.sweep([0.0, channel.LENGTH])
    assert [point.channel.length for point in points] == [0.0, channel.LENGTH]
    through, bench = points
    assert set(through.eyes) == set(model.PRESETS)
    assert through.best == "P1"
    assert through.eyes["P1"].height == pytest.approx(19 * UNIT, rel=5e-3)
    assert bench.best == max(bench.eyes, key=lambda name: bench.eyes[name].height)
    assert all(bench.eyes[name].height < through.eyes[name].height for name in model.PRESETS)


def test_sweep_over_the_skin_share(exponential):
    # A channel of no length is a through whatever its split, and at 1.38 m the split moves the eye
    points = exponential.sweep([0.0, channel.LENGTH], [0.0, 1.0], presets=("P1",))
    assert [(point.channel.length, point.channel.skin_share) for point in points] == \
        [(0.0, 0.0), (0.0, 1.0), (channel.LENGTH, 0.0), (channel.LENGTH, 1.0)]
    heights = [point.eyes["P1"].height for point in points]
    assert heights[0] == heights[1] == pytest.approx(19 * UNIT, rel=5e-3)
    assert abs(heights[2] - heights[3]) > 0.01
    assert heights[3] == exponential.eye("P1", api.Channel(channel.LENGTH, 1.0)).height


def test_sweep_takes_the_benches_split_as_none(exponential):
    default, other = exponential.sweep(0.5, [None, 0.3], presets=("P0",))
    assert default.channel == api.Channel(length=0.5)
    assert default.channel.skin_share == channel.skin_share() and other.channel.skin_share == 0.3


def test_package_exports_the_api():
    from dewtap import Channel, Lane, ParameterError

    assert (Channel, Lane, ParameterError) == (api.Channel, api.Lane, api.ParameterError)


def test_bad_sweep_fails(exponential):
    with pytest.raises(ValueError, match="length"):
        exponential.sweep([-1.0])
    with pytest.raises(ValueError, match="skin share"):
        exponential.sweep([1.0], 1.5)
    with pytest.raises(ValueError, match="at least one"):
        exponential.sweep([])


# training

def test_training_on_the_stored_loops(exponential, tmp_path):
    training = exponential.train(tmp_path)
    assert training.ready and training.flags == []
    assert abs(training.held["dll_code"] + training.held["dll_half"] / 2
               - SYNTHETIC.DLL_BALANCE) <= 0.5
    assert abs(training.held["dcc_code"] + training.held["dcc_half"] / 2
               - SYNTHETIC.DCC_BALANCE) <= 0.5
    assert (training.held["trim"], training.held["trim_half"]) == (2, 0)
    assert training.units == model.PRESETS["P2"]
    assert training.matches_stored == (training.held == SYNTHETIC.HELD)
    assert {loop for _, loop, _, _ in training.trace} == {"trim", "dll", "dcc"}
    assert 0 < training.training_us < 20


# parameter file

def test_file_round_trip(files, exponential):
    stamped = stamp_of(files["exponential"])
    assert stamped["corner"] == CORNER and stamped["source"] == "synthetic test set"
    assert len(stamped["commit"]) == 40 and isinstance(stamped["dirty"], bool)
    assert stamped["configuration"] == "signoff/lane.toml"
    assert exponential.held == SYNTHETIC.HELD and exponential.units == (3, 21, 8)
    assert [tap.name for tap in exponential.taps] == ["pre", "main", "post"]
    main = exponential.taps[1].step_response
    assert np.array_equal(main.volts, SYNTHETIC.exponential(SYNTHETIC.FIRST_EDGE + UI, 1).volts)
    assert exponential.dll.balance(0) == pytest.approx(SYNTHETIC.DLL_BALANCE)
    assert exponential.comparator.offset_v == SYNTHETIC.COMPARATOR_V


def test_missing_file_names_the_make_target(tmp_path, monkeypatch):
    monkeypatch.setattr(api, "PARAMS_DIR", tmp_path)
    with pytest.raises(FileNotFoundError, match=f"make params CORNER={CORNER}"):
        api.Lane(CORNER)


@pytest.mark.parametrize("corner", ["typical", "tt_025C_1v8", "", "TT_025C_1V80"])
def test_unknown_corner_fails(corner, files):
    with pytest.raises(ValueError, match="unknown corner"):
        api.Lane(corner, files["exponential"])


def test_file_of_another_corner_fails(files):
    with pytest.raises(api.ParameterError, match="written at ss_100C_1v71, not at tt_025C_1v80"):
        api.Lane(CORNER, files["ss"])
    assert api.Lane("ss_100C_1v71", files["ss"]).corner == "ss_100C_1v71"


def test_unstamped_file_fails(files, tmp_path):
    path = rewrite(files["exponential"], tmp_path / "bare.npz", drop=("stamp",))
    with pytest.raises(api.ParameterError, match="no stamp"):
        api.Lane(CORNER, path)


def garbled_stamp(files, tmp_path, **changes):
    stamped = stamp_of(files["exponential"])
    stamped.update(changes)
    return rewrite(files["exponential"], tmp_path / "stamped.npz",
                   stamp=np.array(json.dumps(stamped)))


@pytest.mark.parametrize("changes, message", [
    ({"format": "dewtap-params-0"}, "format"),
    ({"commit": "unknown"}, "not a commit"),
    ({"dirty": "no"}, "dirty"),
    ({"delay_core": "drawn"}, "neither schematic nor extracted"),
    ({"held": {"units": [3, 21, 9]}}, "held codes"),
    ({"corner": None}, "corner"),
])
def test_garbled_stamp_fails(files, tmp_path, changes, message):
    with pytest.raises(api.ParameterError, match=message):
        api.Lane(CORNER, garbled_stamp(files, tmp_path, **changes))


def test_stamp_that_is_no_json_fails(files, tmp_path):
    path = rewrite(files["exponential"], tmp_path / "text.npz", stamp=np.array("{corner: tt"))
    with pytest.raises(api.ParameterError, match="stamp is garbled"):
        api.Lane(CORNER, path)


def test_garbled_bytes_fail(files, tmp_path):
    whole = files["exponential"].read_bytes()
    for name, data in (("cut.npz", whole[:len(whole) // 2]), ("noise.npz", bytes(range(256)) * 8),
                       ("empty.npz", b"")):
        path = tmp_path / name
        path.write_bytes(data)
        with pytest.raises(api.ParameterError, match="not a parameter file|cannot be read"):
            api.Lane(CORNER, path)


def test_pickled_array_is_refused(files, tmp_path):
    path = rewrite(files["exponential"], tmp_path / "pickled.npz",
                   step_main=np.array([{"volts": 1.0}], dtype=object))
    with pytest.raises(api.ParameterError, match="step_main"):
        api.Lane(CORNER, path)


@pytest.mark.parametrize("name, value, message", [
    ("step_main", np.array([0.0, np.nan, 1.0, 1.0, 1.0]), "not finite"),
    ("step_main", np.zeros((2, 5)), "shape"),
    ("source_main_ohm", np.full(21, -100.0 + 0j), "passive"),
    ("far_pads_hz", np.ones(21), "rising"),
    ("jitter_s", np.array([-1e-12, 0.0, 0.0]), "negative"),
    ("rj_band_hz", np.array([30e9, 1.2e6]), "band"),
    ("dll_codes", np.zeros(128), "rise"),
    ("comparator", np.array([0.0, -0.5e-3, 0.25e-3, 0.5]), "trim_step_v"),
    ("termination_ohm", np.array([100.0, 0.0, 100.0]), "termination"),
    ("jitter_s", np.array([1e-12, 0.0, 0.0]) * 1j, "real"),
])
def test_garbled_array_fails(files, tmp_path, name, value, message):
    path = rewrite(files["exponential"], tmp_path / "garbled.npz", **{name: value})
    with pytest.raises(api.ParameterError, match=message):
        api.Lane(CORNER, path)


@pytest.mark.parametrize("name", ["step_post", "grid_main", "far_pads_ohm", "dcc_volts",
                                  "comparator", "jitter_s"])
def test_missing_array_fails(files, tmp_path, name):
    path = rewrite(files["exponential"], tmp_path / "short.npz", drop=(name,))
    with pytest.raises(api.ParameterError, match=f"no {name}"):
        api.Lane(CORNER, path)


def test_bench_writer_needs_the_trained_loops(tmp_path):
    with pytest.raises(api.ParameterError, match="training"):
        api.write_bench_parameters(tmp_path / "untrained.npz", {}, None, None, None, None, None,
                                   0.0, "dec 10 1e7 3e10")
    assert not (tmp_path / "untrained.npz").exists()


def test_noise_band_from_the_sweep():
    assert api.noise_band("dec 10 1e7 3e10") == (1e7, 3e10)
    with pytest.raises(ValueError, match="noise sweep"):
        api.noise_band("dec 10 1e7")


# delay core of a run's netlist

def core_text(path):
    return (ROOT / path).read_text()


def test_delay_core_view(tmp_path):
    for view, source in (("schematic", api.SCHEMATIC_CORE), ("extracted", api.EXTRACTED_CORE)):
        if not (ROOT / source).is_file():
            pytest.fail(f"{source} is missing; make layout writes the extraction")
        netlist = tmp_path / f"{view}.spice"
        netlist.write_text("* cells\n.subckt other a b\nr1 a b 1k\n.ends\n" + core_text(source))
        assert api.delay_core_view(netlist) == view


def test_delay_core_of_neither_view_fails(tmp_path):
    edited = tmp_path / "edited.spice"
    edited.write_text(core_text(api.SCHEMATIC_CORE).replace(".ends", "cextra inp 0 1f\n.ends", 1))
    with pytest.raises(api.ParameterError, match="neither"):
        api.delay_core_view(edited)
    missing = tmp_path / "missing.spice"
    missing.write_text(".subckt other a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(api.ParameterError, match="no delay_core"):
        api.delay_core_view(missing)


def test_a_loop_with_its_own_bank_shifts_is_not_written(tmp_path):
    shifts = [-24.4, -18.3, -12.2, -5.9, 0.0, 6.8, 13.4, 20.0] + [27.2] * 8
    with pytest.raises(ValueError, match="bank code"):
        SYNTHETIC.write(tmp_path / "banked.npz", bank_shifts=shifts)
    assert not (tmp_path / "banked.npz").exists()
