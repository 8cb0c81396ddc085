"""Datasheet plots."""
import argparse
import csv
import pathlib
import re
import sys

import matplotlib
import matplotlib.pyplot as plt
import numpy as np

from cedfold import dcfit, post, spectrum
from cedfold.codes import read_codes
from cedfold.plots import plot_spectrum
from cedfold.waveform import MeasurementError, column, crossings, read_table

matplotlib.use("Agg")

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
MODEL_CYCLES = 18169
MODEL_POINTS = 4096
THD_LIMIT = -56
SKEW_LIMIT = 20
DC_LIMIT = 1.5
WIDTH = 6
DPI = 100


def read_values(run):
    """Sign-off figures by (row, where)."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path}: the header does not name row, where and value")
        for number, line in enumerate(reader, start=2):
            try:
                values[(line["row"], line["where"])] = float(line["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}:{number}: the value is not a number") from None
    return values


def corner_values(values, row):
    """One row's figure at each of the five corners, in their order."""
    missing = [corner for corner in CORNERS if (row, corner) not in values]
    if missing:
        raise MeasurementError(f"values.csv has no {row} row at {', '.join(missing)}")
    return np.array([values[(row, corner)] for corner in CORNERS])


def deck_supply(run, bench, corner):
    """The core supply that a bench's deck set at one corner, in the deck or in the header that a command bench's deck includes."""
    folder = run / "spec" / bench / corner
    decks = [folder / name for name in ("run.sp", "header.spice") if (folder / name).is_file()]
    if not decks:
        raise MeasurementError(f"{folder}: no run.sp or header.spice")
    found = set()
    for deck in decks:
        found |= set(re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", deck.read_text(), flags=re.MULTILINE | re.IGNORECASE))
    if len(found) != 1:
        raise MeasurementError(f"{folder}: {len(found)} values of vdd where one is expected")
    try:
        vdd = float(found.pop())
    except ValueError:
        raise MeasurementError(f"{folder}: vdd is not a number") from None
    return vdd


def bench_table(run, bench, corner, name):
    """A bench's waveform table at one corner, with its core supply."""
    vdd = deck_supply(run, bench, corner)
    print(f"  reading {bench}/{corner}/{name}")
    return read_table(run / "spec" / bench / corner / name), vdd


def read_model_codes(path):
    """The model's codes, one integer a line."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file, so the model bench has not written its codes")
    lines = [(number, text.strip()) for number, text in enumerate(path.read_text().splitlines(), start=1)
             if text.strip()]
    if len(lines) != MODEL_POINTS:
        raise MeasurementError(f"{path}: {len(lines)} codes where {MODEL_POINTS} are expected")
    codes = []
    for number, text in lines:
        if not re.fullmatch(r"\d+", text) or int(text) > 255:
            raise MeasurementError(f"{path}:{number}: '{text}' is not a code from 0 to 255")
        codes.append(int(text))
    return np.array(codes, dtype=float)


def new_figure(height, caption, columns=1, rows=1, sharex=False):
    figure, axes = plt.subplots(rows, columns, figsize=(WIDTH, height), dpi=DPI, sharex=sharex)
    figure.text(0.01, 0.01, caption, fontsize=7)
    return figure, axes


def save(figure, image):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(image)
    plt.close(figure)


def model_spectrum(run, image, label):
    # pick the corner of lowest SNDR
    if not (run / "spec" / "model").is_dir():
        raise MeasurementError(f"{run / 'spec' / 'model'}: no such folder, so the model bench did not run")
    values = read_values(run)
    sndr_rows = corner_values(values, "sndr")
    worst = CORNERS[int(np.argmin(sndr_rows))]
    codes = read_model_codes(run / "spec" / "model" / worst / "model_codes.txt")

    # spectrum in dB below full scale
    tone = spectrum.alias_bin(1, MODEL_CYCLES, MODEL_POINTS)
    sndr = spectrum.sndr_db(codes, tone)
    power = spectrum.power_spectrum(codes)
    full_scale = (128 * MODEL_POINTS / 2) ** 2
    decibels = 10 * np.log10(np.maximum(power, 1e-12) / full_scale)
    frequency = np.arange(power.size) * 16 / MODEL_POINTS

    # draw
    caption = f"{label}. Model codes at {worst}, sign-off row sndr {sndr_rows.min():.2f} dB."
    figure, axes = new_figure(3.2, caption)
    axes.plot(frequency[1:], decibels[1:], linewidth=0.6)
    axes.set_ylim(-130, 5)
    axes.set_xlabel("Frequency after folding (MHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_title(f"Model at {worst}, 70.97 MHz at -1 dBFS, 4096 codes, SNDR {sndr:.1f} dB", fontsize=10)
    save(figure, image)
    return f"model at {worst}, SNDR {sndr:.2f} dB from the codes, {sndr_rows.min():.2f} dB in values.csv"


def convert_spectrum(run, image, label):
    table_path = run / "spec" / "convert" / "tt" / "codes.txt"
    vdd = deck_supply(run, "convert", "tt")
    print("  reading convert/tt/codes.txt")
    sndr = plot_spectrum(table_path, image, vdd=vdd, label=f"{label}. Transistor codes of convert at tt.")
    plt.close("all")
    return f"convert at tt, SNDR {sndr:.2f} dB"


def thd_skew(run, image, label):
    values = read_values(run)
    thd = corner_values(values, "thd")
    skew = corner_values(values, "skew")

    # one panel a row, each with its limit
    figure, (left, right) = new_figure(3.2, f"{label}. Figures of the rows thd and skew in values.csv.", columns=2)
    places = np.arange(len(CORNERS))
    for axes, figures, limit, title, unit in ((left, thd, THD_LIMIT, "Held-sample THD", "dBc"),
                                              (right, skew, SKEW_LIMIT, "Turn-off skew", "ps")):
        axes.plot(places, figures, "o")
        axes.axhline(limit, color="red", linestyle="--", linewidth=1)
        axes.text(places[-1], limit, f"limit {limit} {unit}", color="red", fontsize=7, ha="right", va="bottom")
        axes.set_xticks(places, CORNERS, rotation=30, fontsize=8)
        axes.set_ylabel(unit)
        axes.set_title(title, fontsize=10)
    left.set_ylim(THD_LIMIT - 26, THD_LIMIT + 4)
    right.set_ylim(0, SKEW_LIMIT * 1.2)
    save(figure, image)
    worst_thd, worst_skew = int(np.argmax(thd)), int(np.argmax(skew))
    return (f"THD at most {thd[worst_thd]:.1f} dBc ({CORNERS[worst_thd]}), "
            f"skew at most {skew[worst_skew]:.2f} ps ({CORNERS[worst_skew]})")


def level_errors(table, vdd):
    """The sixteen levels and their code errors after the gain and offset fit."""
    worst = post.dc_levels(table, vdd)["max_err_lsb"]
    volts, codes = post.frame_levels(table, vdd)
    inner = np.abs(volts) < post.END_LEVEL - 0.01
    errors = dcfit.fit(volts[inner], codes[inner])["errors_lsb"]

    # The selection above repeats the one in post.dc_levels, so it is checked against that function's figure.
    if inner.sum() != 16 or abs(np.max(np.abs(errors)) - worst) > 1e-9:
        raise MeasurementError(f"{inner.sum()} levels with a worst error of {np.max(np.abs(errors)):.3f} LSB, "
                               f"where post.dc_levels reads {worst:.3f} LSB")
    return volts[inner], errors


def dc_levels(run, image, label):
    curves = []
    for corner in CORNERS:
        table, vdd = bench_table(run, "dc_levels", corner, "codes.txt")
        try:
            curves.append((corner, *level_errors(table, vdd)))
        except MeasurementError as error:
            raise MeasurementError(f"dc_levels at {corner}: {error}") from None

    # draw every corner against the limit
    figure, axes = new_figure(3.4, f"{label}. Codes of dc_levels at each corner, fitted by least squares.")
    for (corner, volts, errors), marker in zip(curves, "os^vD"):
        axes.plot(volts, errors, marker=marker, markersize=4, linewidth=0.8, label=corner)
    for limit in (-DC_LIMIT, DC_LIMIT):
        axes.axhline(limit, color="red", linestyle="--", linewidth=1)
    axes.set_ylim(-2, 2)
    axes.set_xlabel("Differential input (V)")
    axes.set_ylabel("Code error (LSB)")
    axes.set_title("Sixteen DC levels after gain and offset removal, limit 1.5 LSB", fontsize=10)
    axes.legend(fontsize=7, ncol=5, loc="lower center")
    save(figure, image)
    worst = max(curves, key=lambda curve: np.max(np.abs(curve[2])))
    return f"worst level error {np.max(np.abs(worst[2])):.3f} LSB at {worst[0]}"


def wake_sequence(run, image, label):
    table, vdd = bench_table(run, "wake", "tt", "codes.txt")
    try:
        figures = post.wake_up(table, vdd)
        flagged = read_codes(table, vdd)
    except MeasurementError as error:
        raise MeasurementError(f"wake at tt: {error}") from None

    # decode the bus at every timepoint
    time = column(table, "time")
    bits = np.array([column(table, f"code{bit}") > vdd / 2 for bit in range(7, -1, -1)], dtype=int)
    bus = (2 ** np.arange(7, -1, -1)) @ bits
    releases = crossings(time, column(table, "pd"), vdd / 2, -1)
    firsts = [next((edge, code) for edge, code in flagged if edge > release) for release in releases]

    # stack PD, VALID and CODE
    figure, (pd_axes, valid_axes, code_axes) = new_figure(
        4.4, f"{label}. Waveforms of wake at tt.", rows=3, sharex=True)
    for axes, name in ((pd_axes, "pd"), (valid_axes, "valid")):
        axes.plot(time * 1e6, column(table, name), linewidth=0.8)
        axes.set_ylabel(name.upper() + " (V)", fontsize=8)
        axes.set_ylim(-0.2, vdd * 1.2)
    code_axes.plot(time * 1e6, bus, linewidth=0.8, label="CODE bus")
    code_axes.plot([edge * 1e6 for edge, _ in flagged], [code for _, code in flagged], "o", markersize=3,
                   label="code at VALID")
    code_axes.plot([edge * 1e6 for edge, _ in firsts], [code for _, code in firsts], "o", markersize=9,
                   fillstyle="none", color="red", label="first valid code after each release")
    code_axes.set_ylim(-10, 280)
    code_axes.set_ylabel("CODE", fontsize=8)
    code_axes.set_xlabel("Time (us)")
    code_axes.legend(fontsize=7, loc="lower right")
    for release, (first, _) in zip(releases, firsts):
        for axes in (pd_axes, valid_axes, code_axes):
            axes.axvline(release * 1e6, color="gray", linestyle=":", linewidth=1)
            axes.axvline(first * 1e6, color="red", linestyle=":", linewidth=1)
    pd_axes.set_title(f"Wake-up at tt from {releases.size} releases, first valid code within 2 LSB "
                      f"at most {figures['wake_us']:.3f} us after PD falls", fontsize=10)
    save(figure, image)
    return (f"first valid codes {[code for _, code in firsts]} after {releases.size} releases, "
            f"error at most {figures['first_err_lsb']:.0f} LSB, within 2 LSB at most {figures['wake_us']:.3f} us")


PLOTS = [
    ("datasheet_model_spectrum.png", model_spectrum),
    ("datasheet_convert_spectrum.png", convert_spectrum),
    ("datasheet_thd_skew.png", thd_skew),
    ("datasheet_dc_levels.png", dc_levels),
    ("datasheet_wake.png", wake_sequence),
]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run")
    parser.add_argument("run", help="the run's folder, such as build/signoff/cedfold")
    parser.add_argument("out", help="folder for the PNGs")
    parser.add_argument("--label", help="the run named on every plot (default: the run's folder)")
    args = parser.parse_args(arguments)
    run = pathlib.Path(args.run)
    out = pathlib.Path(args.out)
    label = args.label or str(run)
    if not (run / "spec").is_dir():
        print(f"datasheet_plots: {run} holds no spec folder of a sign-off run", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)

    # draw each plot, removing an old image first so that a failed plot leaves none
    failed = []
    for name, draw in PLOTS:
        image = out / name
        image.unlink(missing_ok=True)
        print(f"drawing {name}")
        try:
            note = draw(run, image, label)
        except (MeasurementError, OSError) as error:
            plt.close("all")
            print(f"datasheet_plots: {name} not drawn: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"wrote {image}: {note}")

    if failed:
        print(f"datasheet_plots: {len(failed)} of {len(PLOTS)} plots not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"wrote all {len(PLOTS)} plots to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
