"""Datasheet plots."""
import pathlib
import sys

import numpy as np

from cedfold import spectrum
from cedfold.codes import read_codes
from cedfold.post import TONE_CYCLES, TONE_POINTS
from cedfold.waveform import MeasurementError, read_table


def plot_spectrum(table_path, image_path, vdd=1.2, label=None):
    """Spectrum of the first 64 valid codes, in dB below full scale."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.array([code for _, code in read_codes(read_table(table_path), vdd)][:TONE_POINTS], dtype=float)
    if codes.size < TONE_POINTS:
        raise MeasurementError(f"{codes.size} valid codes where {TONE_POINTS} are needed")
    tone = spectrum.alias_bin(1, TONE_CYCLES, TONE_POINTS)
    power = spectrum.power_spectrum(codes)
    full_scale = (128 * TONE_POINTS / 2) ** 2
    decibels = 10 * np.log10(np.maximum(power, 1e-12) / full_scale)
    frequency = np.arange(power.size) * 16 / TONE_POINTS

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.vlines(frequency[1:], -120, decibels[1:], linewidth=1.5)
    axes.set_ylim(-90, 5)
    axes.set_xlabel("Frequency after folding (MHz)")
    axes.set_ylabel("Power (dBFS)")
    sndr = spectrum.sndr_db(codes, tone)
    axes.set_title(f"70.75 MHz at -1 dBFS, 64 codes, SNDR {sndr:.1f} dB")
    if label:
        figure.text(0.01, 0.01, label, fontsize=7)
    figure.tight_layout()
    figure.savefig(image_path)
    return sndr


def main(arguments):
    if len(arguments) not in (3, 4) or arguments[0] != "spectrum":
        print("usage: python3 -m cedfold.plots spectrum TABLE IMAGE [RUN]", file=sys.stderr)
        return 2
    try:
        table = pathlib.Path(arguments[1])
        run = arguments[3] if len(arguments) == 4 else str(table)
        sndr = plot_spectrum(table, arguments[2], label=f"From {run}.")
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments[2]}, SNDR {sndr:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
