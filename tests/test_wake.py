"""Wake-up figures from releases with known codes."""
import numpy as np
import pytest

from cedfold import post, wake
from cedfold.waveform import MeasurementError

VDD = 1.2
RELEASES = [25e-9, 483e-9, 941e-9]


def flagged(first_codes, later_codes, first_delay=0.35e-6, frame=62.5e-9):
    """Each release's codes, one a frame from first_delay after it."""
    codes = []
    for release, first, later in zip(RELEASES, first_codes, later_codes):
        for index, code in enumerate([first] + list(later)):
            codes.append((release + first_delay + index * frame, code))
    return codes


def test_settled_first_codes_wake_at_the_first_valid_code():
    result = wake.wake_figures(RELEASES, flagged([246, 246, 245], [[246], [246], [246]]))
    assert result["settled_code"] == 246
    assert result["first_err_lsb"] == 1
    assert result["wake_us"] == pytest.approx(0.35, abs=1e-9)
    assert result["first_codes"] == [246, 246, 245]


def test_worst_release_sets_both_figures():
    result = wake.wake_figures(RELEASES, flagged([246, 240, 247], [[246], [246], [246]]))
    assert result["first_err_lsb"] == 6
    assert result["release_wake_us"] == pytest.approx([0.35, 0.4125, 0.35], abs=1e-9)
    assert result["wake_us"] == pytest.approx(0.4125, abs=1e-9)


def test_error_has_no_sign():
    low = wake.wake_figures(RELEASES, flagged([243, 246, 246], [[246], [246], [246]]))
    high = wake.wake_figures(RELEASES, flagged([249, 246, 246], [[246], [246], [246]]))
    assert low["first_err_lsb"] == high["first_err_lsb"] == 3


def test_settled_code_is_taken_from_the_later_codes():
    result = wake.wake_figures(RELEASES, flagged([10, 10, 10], [[200], [200], [200]]))
    assert result["settled_code"] == 200
    assert result["first_err_lsb"] == 190


def test_release_without_a_code_fails():
    codes = [entry for entry in flagged([246] * 3, [[246]] * 3) if not RELEASES[1] < entry[0] < RELEASES[2]]
    with pytest.raises(MeasurementError):
        wake.wake_figures(RELEASES, codes)


def test_release_that_never_settles_fails():
    with pytest.raises(MeasurementError):
        wake.wake_figures(RELEASES, flagged([246, 230, 246], [[246], [231], [246]]))


def test_too_few_later_codes_fail():
    with pytest.raises(MeasurementError):
        wake.wake_figures(RELEASES, flagged([246] * 3, [[246], [], []]))


def test_no_release_fails():
    with pytest.raises(MeasurementError):
        wake.wake_figures([], flagged([246] * 3, [[246]] * 3))


def power_down_record(codes, step=50e-12, tbit=1 / 192e6):
    """PD high apart from a window after each release, and each code flagged by a one-period valid strobe."""
    length = RELEASES[-1] + 0.6e-6
    time = np.arange(0, length, step)
    pd = np.full_like(time, VDD)
    for release in RELEASES:
        pd[(time > release) & (time < release + 0.45e-6)] = 0.0
    value = np.zeros_like(time, dtype=int)
    strobe = np.zeros_like(time)
    for edge, code in codes:
        value[time >= edge - tbit / 2] = code
        strobe[(time >= edge) & (time < edge + tbit)] = VDD
    table = {"time": time, "pd": pd, "valid": strobe}
    for bit in range(8):
        table[f"code{bit}"] = VDD * ((value >> bit) & 1).astype(float)
    return table


def test_post_reads_releases_and_codes_from_the_table():
    table = power_down_record(flagged([246, 241, 246], [[246], [246], [246]]))
    figures = post.wake_up(table, VDD)
    assert figures["first_err_lsb"] == 5
    assert figures["first_code_2"] == 241
    assert figures["wake_2_us"] == pytest.approx(0.4125, abs=1e-4)
    assert figures["settled_code"] == 246


def test_post_needs_several_releases():
    table = power_down_record(flagged([246] * 3, [[246]] * 3))
    table["pd"] = np.where(table["time"] < RELEASES[0], VDD, 0.0)
    with pytest.raises(MeasurementError):
        post.wake_up(table, VDD)
