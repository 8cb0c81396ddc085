"""Model benches: block runs of the sample's own netlist, then the model."""
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from cedfold import model, spectrum
from cedfold.held import held_samples, sampling_edges
from cedfold.post import run_folder, supply
from cedfold.waveform import MeasurementError, column, figure, read_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
FIT_ORDER = 3
WARM_UP_FRAMES = 2

# Read the held value just before the first comparison (CLKB rises 5.21 ns after
# the sampling edge), because at ss_cold and sf_hot the gain groups are still
# returning to VCM at the 2.6 ns read of the thd bench.
READ_DELAY = 4.5e-9

# The held decks' source: 0.2675 V a side at a phase of 17 degrees
SOURCE_AMPLITUDE = 0.535
SOURCE_PHASE = math.radians(17)

# Characterization tone (the thd row's) and check tone (71 cycles over 16 points)
FIT_FREQUENCY = 70.75e6
FIT_RECORDS = 16
CHECK_CYCLES = 71
CHECK_POINTS = 16
CHECK_FREQUENCY = CHECK_CYCLES / CHECK_POINTS * model.SAMPLE_RATE

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf|-inf)\s*$", re.MULTILINE)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def spiceinit(folder):
    """The kit's compiled device models, loaded the way the sign-off runs load them."""
    osdi = sorted((pathlib.Path(setting("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise MeasurementError("no compiled device models in the kit's ngspice folder")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_deck(template, folder, parameters=None):
    """The template with the sample's models and cells, project paths made absolute."""
    lines = (DECKS / template).read_text().splitlines()
    body = []
    for line in lines[1:]:
        line = re.sub(r"^\.include spice/", f".include {ROOT}/spice/", line)
        for name, value in (parameters or {}).items():
            if re.match(rf"^\.param {name}=", line):
                line = f".param {name}={value}"
        body.append(line)
    header = [lines[0], f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}"]
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / "run.sp"
    deck.write_text("\n".join(header + body) + "\n")
    return deck


def simulate(template, folder, parameters=None, expect=()):
    """Run one deck in its own folder; fail on any ngspice error or missing figure."""
    deck = write_deck(template, folder, parameters)
    print(f"model bench: simulating {template} in {folder.name}", flush=True)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if status.returncode != 0:
        raise MeasurementError(f"{template}: ngspice exited with {status.returncode} ({folder / 'run.log'})")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, flags=re.IGNORECASE) and "no error" not in line.lower():
            raise MeasurementError(f"{template}: {line.strip()}")
    printed = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in expect if name not in printed]
    if missing:
        raise MeasurementError(f"{template}: no {', '.join(missing)} in {folder / 'run.log'}")
    for name in expect:
        if not math.isfinite(printed[name]):
            raise MeasurementError(f"{template}: {name} = {printed[name]}")
    return printed


def held_record(folder, frequency, records, vdd):
    """Input level and slope at each sampling edge, and the held differential top plate."""
    simulate("held.sp", folder, {"fin": f"{frequency:.10g}", "records": records})
    table = read_table(folder / "held.txt")
    time = column(table, "time")
    edges = sampling_edges(time, column(table, "clks"), vdd)[WARM_UP_FRAMES:WARM_UP_FRAMES + records]
    top = column(table, "topp") - column(table, "topn")
    held = held_samples(time, top, edges, READ_DELAY, records)

    # Take level and slope from the source's own equation, checked against the saved source
    phase = 2 * np.pi * frequency * edges + SOURCE_PHASE
    level = SOURCE_AMPLITUDE * np.sin(phase)
    slope = SOURCE_AMPLITUDE * 2 * np.pi * frequency * np.cos(phase)
    saved = np.interp(edges, time, column(table, "vinps") - column(table, "vinns"))
    if np.max(np.abs(saved - level)) > 2e-3:
        raise MeasurementError("the held deck's source does not follow the tone the bench assumes")
    return level, slope, held


def group_capacitances(folder):
    """Each group's effective capacitance against the total, from both sides, and the total.

    A group's step on one top plate is its own bus's capacitance to that plate less
    the other side's bus's, since the two buses move in opposite directions.
    """
    names = [f"c{pair}{group}_ff" for pair in ("p", "n", "np", "pn") for group in range(model.GROUPS)]
    printed = simulate("cdac.sp", folder, expect=names + ["cp_total_ff", "cn_total_ff"])
    total_p, total_n = printed["cp_total_ff"], printed["cn_total_ff"]
    total = (total_p + total_n) / 2
    groups = []
    for group in range(model.GROUPS - 1, -1, -1):
        on_p = (printed[f"cp{group}_ff"] - printed[f"cnp{group}_ff"]) / total_p
        on_n = (printed[f"cn{group}_ff"] - printed[f"cpn{group}_ff"]) / total_n
        groups.append((on_p + on_n) / 2 * total)
    return groups, total, printed


def comparator(folder):
    """Untrimmed offset and the noise estimate from .noise of the sample's comparator."""
    printed = simulate("comparator.sp", folder, expect=["offset_mv", "tint_ps", "noise_uv"])
    return printed["offset_mv"] * 1e-3, printed["noise_uv"] * 1e-6, printed


def characterize(folder, vdd):
    """Every model parameter from block runs at this corner and sample."""
    level, slope, held = held_record(folder / "held_fit", FIT_FREQUENCY, FIT_RECORDS, vdd)
    coefficients, fit_rms = model.fit_held(level, slope, held, SOURCE_AMPLITUDE, FIT_FREQUENCY)
    groups, total, _ = group_capacitances(folder / "cdac")
    offset, noise, _ = comparator(folder / "comparator")
    mapping = {
        "temperature_c": float(setting("SIGNOFF_TEMP")),
        "held_coefficients": [float(value) for value in coefficients],
        "fit_amplitude_v": SOURCE_AMPLITUDE,
        "fit_frequency_hz": FIT_FREQUENCY,
        "group_ff": groups,
        "total_ff": total,
        "vref_v": 0.6,
        # The model adds the offset to the top plate; the ramp gives the input at which it flips.
        "comparator_offset_v": -offset,
        "comparator_noise_v": noise,
    }
    (folder / "parameters.json").write_text(json.dumps(mapping, indent=1) + "\n")
    params = model.parameters(mapping)
    side = sum(groups)
    # A unit steps the top plates by 2 LSB
    weight_error = max(abs(capacitance / (side / 64) - units) * 2 for capacitance, units in zip(groups, model.UNITS))
    extra = [
        figure("fit_order", FIT_ORDER),
        figure("fit_rms_mv", fit_rms * 1e3),
        figure("total_ff", total),
        figure("side_ff", side),
        figure("weight_err_lsb", weight_error),
        figure("comparator_offset_mv", offset * 1e3),
        figure("comparator_noise_uv", noise * 1e6),
    ]
    return params, extra


def bench_model(folder, vdd):
    params, lines = characterize(folder, vdd)
    result = model.run(params)
    np.savetxt(folder / "model_codes.txt", result.codes, fmt="%d")
    lines += [
        figure("held_thd_dbc", result.held_thd_dbc),
        figure("thd_64_dbc", model.held_thd_dbc(params, 283, 64, model.AMPLITUDE)),
        figure("quantization_mv", result.quantization_mv),
        figure("ktc_mv", result.ktc_mv),
        figure("comparator_mv", result.comparator_mv),
        figure("sndr_db", result.sndr_db),
    ]
    return lines


def bench_check(folder, vdd):
    params, lines = characterize(folder, vdd)
    _, _, held = held_record(folder / "held_check", CHECK_FREQUENCY, CHECK_POINTS, vdd)
    tone = spectrum.alias_bin(1, CHECK_CYCLES, CHECK_POINTS)
    transistors = float(spectrum.thd_dbc(held, tone))
    predicted = model.held_thd_dbc(params, CHECK_CYCLES, CHECK_POINTS, SOURCE_AMPLITUDE)
    lines += [
        figure("transistor_thd_dbc", transistors),
        figure("model_thd_dbc", predicted),
        figure("thd_delta_db", abs(predicted - transistors)),
    ]
    return lines


BENCHES = {"model": bench_model, "check": bench_check}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m cedfold.model_bench {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        lines = BENCHES[arguments[0]](run_folder(), supply())
    except (MeasurementError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
