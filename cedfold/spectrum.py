"""Coherent spectra of sampled tones."""
import numpy as np

from cedfold.waveform import MeasurementError


def power_spectrum(samples):
    """One-sided power of each bin of a coherent record, DC removed."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise MeasurementError("a spectrum needs at least 8 samples")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("a sample is not finite")
    spectrum = np.fft.rfft(samples - samples.mean())
    return np.abs(spectrum) ** 2


def alias_bin(harmonic, cycles, points):
    """The bin that harmonic number `harmonic` of a tone in bin `cycles` folds to."""
    position = (harmonic * cycles) % points
    return min(position, points - position)


def _check_tone(cycles, points):
    if not 0 < cycles < points / 2:
        raise MeasurementError(f"{cycles} cycles don't fit {points} points below Nyquist")
    if np.gcd(int(cycles), int(points)) != 1:
        raise MeasurementError(f"{cycles} cycles over {points} points is not coherent with unique bins")


def thd_dbc(samples, cycles, harmonics=9):
    """Total harmonic distortion, harmonics 2 to `harmonics`, in dB below the fundamental."""
    power = power_spectrum(samples)
    points = len(samples)
    _check_tone(cycles, points)
    signal = power[cycles]
    if signal <= 0:
        raise MeasurementError("the fundamental bin is empty")
    bins = {alias_bin(order, cycles, points) for order in range(2, harmonics + 1)} - {0, cycles}
    distortion = sum(power[index] for index in bins)
    if distortion <= 0:
        raise MeasurementError("the harmonic bins are empty")
    return 10 * np.log10(distortion / signal)


def sndr_db(samples, cycles):
    """Signal to noise and distortion: the fundamental against every other bin but DC."""
    power = power_spectrum(samples)
    points = len(samples)
    _check_tone(cycles, points)
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise MeasurementError("the spectrum has no signal or no error")
    return 10 * np.log10(signal / rest)


def amplitude(samples, cycles):
    """Peak amplitude of the tone in bin `cycles`."""
    samples = np.asarray(samples, dtype=float)
    spectrum = np.fft.rfft(samples - samples.mean())
    return 2 * np.abs(spectrum[cycles]) / len(samples)
