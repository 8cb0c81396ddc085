"""Spectrum figures on tones with known answers."""
import numpy as np
import pytest

from cedfold import spectrum
from cedfold.waveform import MeasurementError

POINTS = 64
CYCLES = 27


def tone(amplitude=1.0, cycles=CYCLES, points=POINTS, phase=0.3):
    index = np.arange(points)
    return amplitude * np.sin(2 * np.pi * cycles * index / points + phase)


def test_third_harmonic_at_minus_60_dbc():
    index = np.arange(POINTS)
    samples = tone() + 1e-3 * np.sin(2 * np.pi * 3 * CYCLES * index / POINTS + 1.1)
    assert spectrum.thd_dbc(samples, CYCLES) == pytest.approx(-60.0, abs=0.1)


def test_thd_catches_a_factor_of_two():
    index = np.arange(POINTS)
    samples = tone() + 2e-3 * np.sin(2 * np.pi * 2 * CYCLES * index / POINTS)
    assert spectrum.thd_dbc(samples, CYCLES) == pytest.approx(-53.98, abs=0.1)


def test_sndr_of_a_second_tone_40_db_down():
    samples = tone() + tone(amplitude=0.01, cycles=5)
    assert spectrum.sndr_db(samples, CYCLES) == pytest.approx(40.0, abs=0.1)


def test_sndr_of_an_ideal_8_bit_quantizer():
    samples = np.floor(tone(amplitude=127.5, cycles=1021, points=4096) + 128)
    assert spectrum.sndr_db(samples, 1021) == pytest.approx(49.9, abs=0.3)


def test_fundamental_in_the_wrong_bin_is_not_the_signal():
    samples = tone() + tone(amplitude=0.01, cycles=5)
    assert spectrum.sndr_db(samples, 5) == pytest.approx(-40.0, abs=0.1)


def test_alias_of_the_70_75_mhz_tone():
    assert spectrum.alias_bin(1, 283, 64) == 27
    assert spectrum.alias_bin(2, 283, 64) == 10
    assert spectrum.alias_bin(3, 283, 64) == 17


def test_amplitude_is_the_peak():
    assert spectrum.amplitude(tone(amplitude=0.535), CYCLES) == pytest.approx(0.535, rel=1e-6)


def test_incoherent_record_fails():
    with pytest.raises(MeasurementError):
        spectrum.thd_dbc(tone(cycles=16), 16)


def test_short_or_garbled_record_fails():
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(np.ones(4), 1)
    samples = tone()
    samples[3] = np.nan
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(samples, CYCLES)
