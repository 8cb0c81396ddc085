"""DC fit on transfers with known errors."""
import numpy as np
import pytest

from cedfold import dcfit
from cedfold.codes import LSB, ideal_code
from cedfold.waveform import MeasurementError

LEVELS = -0.6 + (np.arange(16) + 0.5) * 1.2 / 16


def test_ideal_codes_of_both_ends():
    assert np.floor(ideal_code(-0.6) + 0.5) == 0
    assert np.floor(ideal_code(0.6 - LSB) + 0.5) == 255


def test_gain_and_offset_are_removed():
    codes = np.round(1.05 * ideal_code(LEVELS) + 3)
    result = dcfit.fit(LEVELS, codes)
    assert result["max_err_lsb"] < 0.6
    assert result["gain_err_pct"] == pytest.approx(5.0, abs=0.3)
    assert result["offset_lsb"] == pytest.approx(3 + 0.05 * 127.5, abs=0.5)


def test_offset_has_its_sign():
    codes = np.round(ideal_code(LEVELS) - 4)
    assert dcfit.fit(LEVELS, codes)["offset_lsb"] == pytest.approx(-4.0, abs=0.5)


def test_a_swapped_sign_shows_as_gain_error():
    codes = np.round(ideal_code(-LEVELS))
    assert dcfit.fit(LEVELS, codes)["gain_err_pct"] == pytest.approx(-200.0, abs=1.0)


@pytest.mark.parametrize("where", [0, 15])
def test_worst_error_found_at_either_end(where):
    codes = np.round(ideal_code(LEVELS))
    codes[where] += 6
    assert dcfit.fit(LEVELS, codes)["max_err_lsb"] == pytest.approx(3.76, abs=0.05)


def test_worst_error_is_the_larger_of_two_in_both_orders():
    first = np.round(ideal_code(LEVELS))
    first[3] += 3
    first[11] -= 8
    second = np.round(ideal_code(LEVELS))
    second[3] -= 8
    second[11] += 3
    assert dcfit.fit(LEVELS, first)["max_err_lsb"] == pytest.approx(dcfit.fit(LEVELS, second)["max_err_lsb"], abs=0.3)
    assert dcfit.fit(LEVELS, first)["max_err_lsb"] > 6


def test_too_few_or_unequal_inputs_fail():
    with pytest.raises(MeasurementError):
        dcfit.fit(LEVELS[:2], np.zeros(2))
    with pytest.raises(MeasurementError):
        dcfit.fit(LEVELS, np.zeros(15))
