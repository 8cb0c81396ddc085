"""Error and noise model on cases with known answers."""
import json
import math

import numpy as np
import pytest

from cedfold import model, spectrum
from cedfold.codes import LSB
from cedfold.waveform import MeasurementError

A = model.AMPLITUDE
UNITS = [32, 16, 8, 4, 2, 1, 1]


def ideal(**changes):
    mapping = {
        "temperature_c": 27.0,
        "held_coefficients": [0.0, A, 0.0, 0.0, 0.0, 0.0, 0.0],
        "fit_amplitude_v": A,
        "fit_frequency_hz": 71e6,
        "group_ff": [10.0 * units for units in UNITS],
        "total_ff": 640.0,
        "vref_v": 0.6,
        "comparator_noise_v": 0.0,
        "comparator_offset_v": 0.0,
    }
    mapping.update(changes)
    return mapping


def dc_codes(mapping, levels_lsb):
    return model.convert(model.parameters(mapping), np.asarray(levels_lsb) * LSB)


def test_ideal_quantizer_at_minus_1_dbfs():
    result = model.run(ideal(), noisy=False)
    assert result.codes.min() >= 0 and result.codes.max() <= 255
    assert result.sndr_db == pytest.approx(48.9, abs=0.3)


def test_ideal_groups_give_the_ideal_transfer():
    levels = np.linspace(-127.7, 127.7, 1001)
    expected = np.ceil(levels) - 1 + 128
    assert np.array_equal(dc_codes(ideal(), levels), expected)


def test_third_order_switch_term_gives_its_harmonic():
    cubic = 0.05
    mapping = ideal(held_coefficients=[0.0, A, 0.0, 0.0, 0.0, cubic * A**3, 0.0])
    params = model.parameters(mapping)
    expected = 20 * math.log10((cubic * A**3 / 4) / (A * (1 + 3 * cubic * A**2 / 4)))
    assert model.run(params, noisy=False).held_thd_dbc == pytest.approx(expected, abs=0.01)
    assert model.held_thd_dbc(params, 71, 16) == pytest.approx(expected, abs=0.01)


def test_switch_alone_holds_as_the_whole_parameters():
    coefficients = [1e-3, A, 0.02, -4e-3, 3e-3, 0.05 * A**3, 1e-3]
    params = model.parameters(ideal(held_coefficients=coefficients))
    switch = model.Switch(tuple(coefficients), A, 71e6)
    x, slope = model.tone(283, 64)
    assert np.array_equal(model.held(switch, x, slope), model.held(params, x, slope))
    assert model.record_thd_dbc(switch, x, slope, 283) == pytest.approx(model.held_thd_dbc(params, 283, 64))

    # A square term alone gives a second harmonic of half its coefficient
    square = model.Switch((0.0, A, 0.0, 4e-3, 0.0, 0.0, 0.0), A, 71e6)
    expected = 20 * math.log10(2e-3 / A)
    assert model.record_thd_dbc(square, x, slope, 283) == pytest.approx(expected, abs=0.01)


def test_slope_term_adds_no_distortion():
    params = model.parameters(ideal(held_coefficients=[0.0, A, 0.01, 0.0, 0.0, 0.0, 0.0]))
    assert model.held_thd_dbc(params) < -150


def test_ktc_alone_gives_its_snr():
    params = model.parameters(ideal(total_ff=64.0, group_ff=[1.0 * units for units in UNITS]))
    clean = model.held(params, *model.tone())
    noisy = clean + np.random.default_rng(model.KTC_SEED).normal(0.0, model.ktc_rms(params), clean.size)
    expected = 10 * math.log10((A**2 / 2) / (2 * 1.380649e-23 * 300.15 / 64e-15))
    fundamental = spectrum.alias_bin(1, model.TONE_CYCLES, model.TONE_POINTS)
    assert spectrum.sndr_db(noisy, fundamental) == pytest.approx(expected, abs=0.5)


def test_noise_is_repeatable_and_costs_sndr():
    mapping = ideal(total_ff=100.0, group_ff=[1.5625 * units for units in UNITS], comparator_noise_v=2e-3)
    first, second = model.run(mapping), model.run(mapping)
    assert np.array_equal(first.codes, second.codes)
    assert first.sndr_db < model.run(mapping, noisy=False).sndr_db - 1


def test_doubled_group_3_moves_codes_by_its_extra_weight():
    groups = [10.0 * units for units in UNITS]
    doubled = list(groups)
    doubled[3] *= 2

    # Hold the total at 680 fF for both, so every other step keeps its size
    levels = np.array([3.5, 12.5, 20.5, 28.5, -28.5, -20.5]) * 640 / 680
    nominal = dc_codes(ideal(group_ff=groups, total_ff=680.0), levels)
    assert list(nominal) == [131, 140, 148, 156, 99, 107]

    # The group of 4 units now steps 16 LSB, so the lower quarter of its 32-LSB segment
    # moves up by 8, the upper quarter down by 8, and the middle half piles onto two codes.
    assert list(dc_codes(ideal(group_ff=doubled, total_ff=680.0), levels)) == [139, 143, 144, 148, 107, 111]


def test_offset_moves_every_transition():
    levels = np.array([-60.5, -0.5, 0.5, 40.5])
    shifted = dc_codes(ideal(comparator_offset_v=3 * LSB), levels)
    assert np.array_equal(shifted, dc_codes(ideal(), levels) + 3)


def test_attenuated_top_plate_scales_the_steps():
    levels = np.array([-100.5, -10.5, 10.5, 100.5])
    codes = dc_codes(ideal(total_ff=800.0), levels * 640 / 800)
    assert np.array_equal(codes, dc_codes(ideal(), levels))


def test_budget_terms_of_the_ideal_converter():
    result = model.run(ideal())
    assert result.quantization_mv == pytest.approx(LSB / math.sqrt(12) * 1e3, rel=1e-3)
    assert result.ktc_mv == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / 640e-15) * 1e3, rel=1e-3)
    assert result.comparator_mv == 0


def test_fit_recovers_a_known_polynomial():
    known = np.array([2e-3, 0.5, 0.02, -4e-3, 3e-3, -6e-3, 1e-3])
    params = model.parameters(ideal(held_coefficients=list(known), fit_frequency_hz=71e6))
    x, slope = model.tone(71, 16)
    samples = model.held(params, x, slope)
    coefficients, error = model.fit_held(x, slope, samples, A, 71e6)
    assert np.allclose(coefficients, known, atol=1e-12)
    assert error < 1e-12

    ripple = 1e-4 * np.random.default_rng(5).standard_normal(x.size)
    _, error = model.fit_held(x, slope, samples + ripple, A, 71e6)
    assert 0 < error < 1e-4


def test_fit_refuses_too_few_or_degenerate_samples():
    x, slope = model.tone(71, 16)
    with pytest.raises(model.ModelError):
        model.fit_held(x[:6], slope[:6], x[:6], A, 71e6)
    with pytest.raises(model.ModelError):
        model.fit_held(np.tile(x[:2], 8), np.tile(slope[:2], 8), np.tile(x[:2], 8), A, 71e6)


@pytest.mark.parametrize(
    "key, value",
    [
        ("temperature_c", "hot"),
        ("temperature_c", -300.0),
        ("total_ff", float("nan")),
        ("total_ff", 0.0),
        ("group_ff", [10.0] * 6),
        ("group_ff", [10.0, 10.0, 10.0, -1.0, 10.0, 10.0, 10.0]),
        ("held_coefficients", [0.0, A, 0.0, 0.0, None, 0.0, 0.0]),
        ("fit_amplitude_v", 0.0),
        ("fit_frequency_hz", True),
    ],
)
def test_garbled_parameter_names_its_key(key, value):
    with pytest.raises(model.ModelError, match=key):
        model.parameters(ideal(**{key: value}))


def test_missing_and_unknown_keys_are_named():
    mapping = ideal()
    del mapping["vref_v"]
    with pytest.raises(model.ModelError, match="vref_v"):
        model.parameters(mapping)
    with pytest.raises(model.ModelError, match="gain_ff"):
        model.parameters(ideal(gain_ff=40.0))
    assert issubclass(model.ModelError, MeasurementError)


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(ideal()))
    assert model.main([str(path)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names[:2] == ["sndr_db", "held_thd_dbc"]


@pytest.mark.parametrize("text", [json.dumps(ideal(vref_v=float("nan"))), "{not json"])
def test_main_prints_no_figure_on_a_bad_file(tmp_path, capsys, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    assert model.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("model: ")


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert model.main([str(tmp_path / "absent.json")]) == 1
    assert capsys.readouterr().out == ""
