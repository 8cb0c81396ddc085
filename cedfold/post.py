"""Figures from the converter benches' waveform tables."""
import os
import pathlib
import sys

import numpy as np

from cedfold import dcfit, spectrum, wake
from cedfold.codes import LSB, codes_at, ideal_code, read_codes
from cedfold.held import sampling_edges
from cedfold.waveform import MeasurementError, column, crossings, figure, read_table

TBIT = 1 / 192e6
TONE_CYCLES = 283
TONE_POINTS = 64
END_LEVEL = 0.6 - 2.5 * LSB

# A frame's code is on the bus from 9 periods after its sampling edge (plus the
# sequencer's clock-to-output) until the next frame's, and VALID would rise half a
# period after it changes. Read it a period after its sampling edge's ninth period.
PUBLISH_READ = 10 * TBIT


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


def frame_levels(table, vdd):
    """The source's level at each sampling edge and the code that frame published, VALID or not."""
    time = column(table, "time")
    edges = sampling_edges(time, column(table, "clks"), vdd)
    edges = edges[edges + PUBLISH_READ <= time[-1]]
    if edges.size == 0:
        raise MeasurementError("no frame was converted to its end")
    volts = np.interp(edges, time, differential(table, "vinps", "vinns"))
    return volts, np.array(codes_at(table, vdd, edges + PUBLISH_READ), dtype=float)


def dc_levels(table, vdd, ends=True):
    """Worst code error of the sixteen DC levels after a gain and offset fit, and of the two end levels against it."""
    volts, codes = frame_levels(table, vdd)
    inner = np.abs(volts) < END_LEVEL - 0.01
    levels = np.unique(np.round(volts[inner], 4))
    if levels.size != 16:
        raise MeasurementError(f"{levels.size} distinct DC levels were converted where 16 are expected")
    outer = volts[~inner]
    if ends and not (np.any(outer < 0) and np.any(outer > 0)):
        raise MeasurementError("a level near each end of full scale was not converted")
    if not ends and outer.size:
        raise MeasurementError("an end level was converted in a run that should stop after the sixteen levels")
    result = dcfit.fit(volts[inner], codes[inner])
    figures = {key: result[key] for key in ("max_err_lsb", "offset_lsb", "gain_err_pct")}
    if ends:
        line = np.polyfit(ideal_code(volts[inner]), codes[inner], 1)
        figures["end_err_lsb"] = float(np.max(np.abs(codes[~inner] - np.polyval(line, ideal_code(outer)))))
    return figures


def wake_up(table, vdd):
    """Each power-down release to its first valid code within 2 LSB of the settled code, worst over the releases."""
    time = column(table, "time")
    releases = crossings(time, column(table, "pd"), vdd / 2, -1)
    if releases.size < 2:
        raise MeasurementError(f"{releases.size} power-down releases where several are expected")
    result = wake.wake_figures(releases, read_codes(table, vdd))
    figures = {key: result[key] for key in ("wake_us", "first_err_lsb", "settled_code", "first_valid_us")}
    for number, (code, delay) in enumerate(zip(result["first_codes"], result["release_wake_us"]), start=1):
        figures[f"first_code_{number}"] = code
        figures[f"wake_{number}_us"] = delay
    return figures


BENCHES = {"convert": (convert, "codes.txt"), "wake": (wake_up, "codes.txt")}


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
