"""Figures from the converter benches' waveform tables."""
import os
import pathlib
import sys

import numpy as np

from cedfold import dcfit, spectrum, wake
from cedfold.codes import LSB, ideal_code, read_codes
from cedfold.held import held_samples, sampling_edges
from cedfold.waveform import MeasurementError, column, crossings, figure, read_table

TBIT = 1 / 192e6
TONE_CYCLES = 283
TONE_POINTS = 64
HELD_DELAY = 2.6e-9
END_LEVEL = 0.6 - 2.5 * LSB


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasurementError("SIGNOFF_VDD is not set")
    return float(text)


def differential(table, positive, negative):
    return column(table, positive) - column(table, negative)


def thd(table, vdd):
    """Held-sample THD of the tone and the top plates' common-mode step at the hold."""
    time = column(table, "time")
    edges = sampling_edges(time, column(table, "clks"), vdd)
    held = held_samples(time, differential(table, "topp", "topn"), edges, HELD_DELAY, TONE_POINTS, skip=2)
    common = (column(table, "topp") + column(table, "topn")) / 2
    chosen = edges[2:2 + TONE_POINTS]
    before = np.interp(chosen - 0.2e-9, time, common)
    after = np.interp(chosen + HELD_DELAY, time, common)
    tone = spectrum.alias_bin(1, TONE_CYCLES, TONE_POINTS)
    return {
        "thd_dbc": spectrum.thd_dbc(held, tone),
        "held_amplitude_v": spectrum.amplitude(held, tone),
        "cm_step_mv": float(np.mean(after - before) * 1e3),
    }


def convert(table, vdd):
    """SNDR of the first 64 valid codes of a coherent tone."""
    codes = [code for _, code in read_codes(table, vdd)]
    if len(codes) < TONE_POINTS:
        raise MeasurementError(f"{len(codes)} valid codes where {TONE_POINTS} are needed")
    codes = np.array(codes[:TONE_POINTS], dtype=float)
    tone = spectrum.alias_bin(1, TONE_CYCLES, TONE_POINTS)
    return {
        "sndr_db": spectrum.sndr_db(codes, tone),
        "enob_bits": (spectrum.sndr_db(codes, tone) - 1.76) / 6.02,
        "code_min": float(codes.min()),
        "code_max": float(codes.max()),
    }


def sampled_inputs(table, vdd, strobes):
    """The input that each valid code converted: the source's value at its sampling edge."""
    time = column(table, "time")
    edges = sampling_edges(time, column(table, "clks"), vdd)
    source = differential(table, "vinps", "vinns")
    inputs = []
    for strobe in strobes:
        earlier = edges[edges < strobe - 8 * TBIT]
        if earlier.size == 0:
            raise MeasurementError(f"no sampling edge before the code flagged at {strobe * 1e9:.1f} ns")
        inputs.append(float(np.interp(earlier[-1], time, source)))
    return np.array(inputs)


def dc_levels(table, vdd):
    """Worst code error of the sixteen DC levels after a gain and offset fit, and of the two end levels against it."""
    flagged = read_codes(table, vdd)
    volts = sampled_inputs(table, vdd, [time for time, _ in flagged])
    codes = np.array([code for _, code in flagged], dtype=float)
    inner = np.abs(volts) < END_LEVEL - 0.01
    levels = np.unique(np.round(volts[inner], 4))
    if levels.size != 16:
        raise MeasurementError(f"{levels.size} distinct DC levels were converted where 16 are expected")
    ends = volts[~inner]
    if not (np.any(ends < 0) and np.any(ends > 0)):
        raise MeasurementError("a level near each end of full scale was not converted")
    result = dcfit.fit(volts[inner], codes[inner])
    figures = {key: result[key] for key in ("max_err_lsb", "offset_lsb", "gain_err_pct")}
    line = np.polyfit(ideal_code(volts[inner]), codes[inner], 1)
    figures["end_err_lsb"] = float(np.max(np.abs(codes[~inner] - np.polyval(line, ideal_code(ends)))))
    return figures


def wake_up(table, vdd):
    """Power-down release to the first valid code within 2 LSB of the settled code."""
    time = column(table, "time")
    releases = crossings(time, column(table, "pd"), vdd / 2, -1)
    if releases.size != 1:
        raise MeasurementError(f"{releases.size} power-down releases where one is expected")
    result = wake.wake_figures(float(releases[0]), read_codes(table, vdd))
    return {key: result[key] for key in ("wake_us", "first_err_lsb", "settled_code", "first_valid_us")}


BENCHES = {"thd": (thd, "thd.txt"), "convert": (convert, "codes.txt"), "dc_levels": (dc_levels, "codes.txt"),
           "wake": (wake_up, "codes.txt")}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m cedfold.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    function, name = BENCHES[arguments[0]]
    try:
        figures = function(read_table(run_folder() / name), supply())
        lines = [figure(key, value) for key, value in figures.items()]
    except MeasurementError as error:
        print(f"{arguments[0]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
