"""Error and noise model of the converter."""
import dataclasses
import json
import math
import numbers
import pathlib
import sys

import numpy as np

from cedfold import spectrum
from cedfold.codes import FULL_SCALE
from cedfold.waveform import MeasurementError, figure

SAMPLE_RATE = 16e6
TONE_CYCLES = 18169
TONE_POINTS = 4096
AMPLITUDE = FULL_SCALE * 10 ** (-1 / 20)
BITS = 8
BOLTZMANN = 1.380649e-23
KTC_SEED = 20211
COMPARATOR_SEED = 20212

GROUPS = 7
# Nominal units of groups 6 to 0, 64 a side
UNITS = (32, 16, 8, 4, 2, 1, 1)
TERMS = 7
VECTORS = {"held_coefficients": TERMS, "group_ff": GROUPS}
SCALARS = (
    "temperature_c",
    "fit_amplitude_v",
    "fit_frequency_hz",
    "total_ff",
    "vref_v",
    "comparator_noise_v",
    "comparator_offset_v",
)


class ModelError(MeasurementError):
    """The model's parameters can't give a figure."""


@dataclasses.dataclass(frozen=True)
class Parameters:
    temperature_c: float
    held_coefficients: tuple
    fit_amplitude_v: float
    fit_frequency_hz: float
    group_ff: tuple
    total_ff: float
    vref_v: float
    comparator_noise_v: float
    comparator_offset_v: float


@dataclasses.dataclass(frozen=True)
class Switch:
    """The held-sample fit alone, which is all that held values and their THD need."""

    held_coefficients: tuple
    fit_amplitude_v: float
    fit_frequency_hz: float


@dataclasses.dataclass(frozen=True)
class Result:
    sndr_db: float
    held_thd_dbc: float
    codes: np.ndarray
    quantization_mv: float
    ktc_mv: float
    comparator_mv: float


def _number(key, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{key}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ModelError(f"{key}: {value!r} is not finite")
    return float(value)


def parameters(mapping):
    """Checked model parameters from a plain mapping."""
    if not isinstance(mapping, dict):
        raise ModelError("the model parameters must be a mapping of names to values")
    known = set(SCALARS) | set(VECTORS)
    missing = sorted(known - set(mapping))
    if missing:
        raise ModelError(f"{', '.join(missing)}: missing")
    unknown = sorted(set(mapping) - known)
    if unknown:
        raise ModelError(f"{', '.join(unknown)}: not a model parameter")

    # Read scalars and vectors
    values = {key: _number(key, mapping[key]) for key in SCALARS}
    for key, length in VECTORS.items():
        vector = mapping[key]
        if not isinstance(vector, (list, tuple)):
            raise ModelError(f"{key}: {vector!r} is not a list of {length} numbers")
        if len(vector) != length:
            raise ModelError(f"{key}: {len(vector)} values where {length} are needed")
        values[key] = tuple(_number(f"{key}[{index}]", item) for index, item in enumerate(vector))

    # Check signs and ranges
    if values["temperature_c"] + 273.15 <= 0:
        raise ModelError(f"temperature_c: {values['temperature_c']} C is not above absolute zero")
    for key in ("fit_amplitude_v", "fit_frequency_hz", "total_ff", "vref_v"):
        if values[key] <= 0:
            raise ModelError(f"{key}: {values[key]} is not positive")
    for index, capacitance in enumerate(values["group_ff"]):
        if capacitance <= 0:
            raise ModelError(f"group_ff[{index}]: {capacitance} fF is not positive")
    if values["total_ff"] < sum(values["group_ff"]):
        raise ModelError(f"total_ff: {values['total_ff']} fF is less than the groups' {sum(values['group_ff'])} fF")
    if values["comparator_noise_v"] < 0:
        raise ModelError(f"comparator_noise_v: {values['comparator_noise_v']} is negative")
    return Parameters(**values)


def tone(cycles=TONE_CYCLES, points=TONE_POINTS, amplitude=AMPLITUDE):
    """Input level and slope at each sampling edge of a coherent tone."""
    # Take the slope at the input's own frequency, not at its alias below Nyquist
    phase = 2 * np.pi * cycles * np.arange(points) / points
    frequency = cycles / points * SAMPLE_RATE
    return amplitude * np.sin(phase), 2 * np.pi * frequency * amplitude * np.cos(phase)


def _basis(x, slope, amplitude, frequency):
    level = np.asarray(x, dtype=float) / amplitude
    rate = np.asarray(slope, dtype=float) / (2 * np.pi * frequency * amplitude)
    return np.stack(
        [np.ones_like(level), level, rate, level**2, level * rate, level**3, level**2 * rate], axis=-1
    )


def fit_held(x, slope, held, amplitude, frequency):
    """Least-squares held-sample coefficients and the rms fit error."""
    x, slope, held = (np.asarray(values, dtype=float) for values in (x, slope, held))
    if not x.shape == slope.shape == held.shape or x.ndim != 1:
        raise ModelError("the fit needs level, slope and held sample as three vectors of one length")
    if x.size < TERMS:
        raise ModelError(f"{x.size} held samples can't fit {TERMS} coefficients")
    if not all(np.all(np.isfinite(values)) for values in (x, slope, held)):
        raise ModelError("a held sample, level or slope is not finite")
    if not amplitude > 0 or not frequency > 0:
        raise ModelError("the fit tone's amplitude and frequency must be positive")

    # Solve and check that every term is resolved
    basis = _basis(x, slope, amplitude, frequency)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, held, rcond=None)
    if rank < TERMS:
        raise ModelError(f"the held samples separate only {rank} of the {TERMS} terms")
    error = held - basis @ coefficients
    return coefficients, float(np.sqrt(np.mean(error**2)))


def held(params, x, slope):
    """Noiseless held samples of the given input levels and slopes."""
    basis = _basis(x, slope, params.fit_amplitude_v, params.fit_frequency_hz)
    return basis @ np.asarray(params.held_coefficients)


def ktc_rms(params):
    """Differential kT/C noise of the held sample, both sides."""
    kelvin = params.temperature_c + 273.15
    return math.sqrt(2 * BOLTZMANN * kelvin / (params.total_ff * 1e-15))


def steps(params):
    """Differential top-plate step after each of decisions 1 to 7."""
    scale = params.vref_v / params.total_ff
    moves = [scale * capacitance for capacitance in params.group_ff]
    moves[-1] /= 2
    return moves


def convert(params, top, rng=None):
    """Codes of the held values; with rng, each decision draws its own comparator noise."""
    top = np.array(top, dtype=float)
    code = np.zeros(top.shape, dtype=int)
    # Decide, then move the group toward zero
    moves = steps(params)
    for index in range(BITS):
        noise = 0.0 if rng is None else params.comparator_noise_v * rng.standard_normal(top.shape)
        decision = top + params.comparator_offset_v + noise > 0
        code = 2 * code + decision
        if index < len(moves):
            top -= np.where(decision, moves[index], -moves[index])
    return code


def record_thd_dbc(params, x, slope, cycles):
    """THD of the noiseless held samples of one coherent record, given its levels and slopes."""
    samples = held(params, x, slope)
    return float(spectrum.thd_dbc(samples, spectrum.alias_bin(1, cycles, len(samples))))


def held_thd_dbc(params, cycles=TONE_CYCLES, points=TONE_POINTS, amplitude=AMPLITUDE):
    """THD of the noiseless held samples of a coherent tone."""
    return record_thd_dbc(params, *tone(cycles, points, amplitude), cycles)


def run(params, noisy=True):
    """SNDR, held-sample THD, codes and input-referred error terms of the -1 dBFS tone."""
    if not isinstance(params, Parameters):
        params = parameters(params)
    # Hold the tone, then add kT/C and comparator noise
    clean = held(params, *tone())
    top = clean
    rng = None
    if noisy:
        top = clean + np.random.default_rng(KTC_SEED).normal(0.0, ktc_rms(params), clean.size)
        rng = np.random.default_rng(COMPARATOR_SEED)
    codes = convert(params, top, rng)

    # Refer the error terms to the input through the held gain
    fundamental = spectrum.alias_bin(1, TONE_CYCLES, TONE_POINTS)
    gain = spectrum.amplitude(clean, fundamental) / AMPLITUDE
    if not gain > 0:
        raise ModelError("held_coefficients: the held samples carry no tone")
    lsb = 2 * params.vref_v * sum(params.group_ff) / params.total_ff / 2**BITS
    return Result(
        sndr_db=float(spectrum.sndr_db(codes.astype(float), fundamental)),
        held_thd_dbc=float(spectrum.thd_dbc(clean, fundamental)),
        codes=codes,
        quantization_mv=float(lsb / math.sqrt(12) / gain * 1e3),
        ktc_mv=float(ktc_rms(params) / gain * 1e3),
        comparator_mv=float(params.comparator_noise_v / gain * 1e3),
    )


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m cedfold.model PARAMS.json", file=sys.stderr)
        return 2
    path = pathlib.Path(arguments[0])
    try:
        try:
            mapping = json.loads(path.read_text())
        except OSError as error:
            raise ModelError(f"{path}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not JSON ({error})") from None
        result = run(parameters(mapping))
        names = ("sndr_db", "held_thd_dbc", "quantization_mv", "ktc_mv", "comparator_mv")
        lines = [figure(name, getattr(result, name)) for name in names]
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
