"""Model and held-sample distortion benches"""
import dataclasses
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
from cedfold.post import TONE_CYCLES, TONE_POINTS, run_folder, supply
from cedfold.waveform import MeasurementError, column, figure, read_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
FIT_ORDER = 3

# Skip four frames of the 64-sample record while VCM settles from the start. In
# the fit runs at reltol 1e-4 the third frame's held value sat 0.04 to 0.07 mV off
# the fit at tt, ss_cold and sf_hot, and the fourth within the fit's own scatter.
WARM_UP_FRAMES = 4

# Read every held value 4.75 ns after the CLKS edge, where the comparator sees it.
# At ss_cold and sf_hot the gain groups' return to VCM still moves the held
# differential by 0.3 mV at 4 ns and by under 0.03 mV at 4.75 ns. CLKB falls at
# 5.21 ns and starts the search.
READ_DELAY = 4.75e-9
SETTLE_WINDOW = 0.5e-9
CM_BEFORE = 0.2e-9

# The held decks' source: 0.2675 V a side at a phase of 17 degrees
SOURCE_AMPLITUDE = 0.535
SOURCE_PHASE = math.radians(17)

# Switch fit tone, apart from the tone that thd checks, run at reltol 1e-5 with
# CLKB at rest while the sample is held unread (clkb_rest in benches/model/held.sp). At the
# sign-off's 1e-4 a held value carried up to 1.5 mV of error against 1e-5, up to
# 0.3 mV of it following the step pattern, which moved the fit's cubic terms and
# the model's THD by up to 2.5 dB (design notes, error-and-noise model). At 1e-5
# the third frame sat 22 to 57 uV off the fit at ss_cold and sf_hot and the fourth
# 5 to 13 uV, within the fit's scatter, so the fit skips three frames. Eight
# samples after them moved the model's 64-sample THD by at most 0.16 dB against
# sixteen.
FIT_FREQUENCY = 68.25e6
FIT_WARM_UP_FRAMES = 3
FIT_RECORDS = 8
FIT_OPTIONS = {"reltol": "1e-5"}

# The fit's step may grow to 1 ns while the sample is held unread and CLKB rests.
# At tt it took 9% of the Newton iterations off 0.2 ns, moved no held value by
# more than 15 uV and the model's 64-sample THD by 0.12 dB (design notes).
FIT_MAX_STEP = "1n"

# thd tone, the one that convert converts (283 cycles over 64 points)
THD_CYCLES = TONE_CYCLES
THD_POINTS = TONE_POINTS
THD_FREQUENCY = THD_CYCLES / THD_POINTS * model.SAMPLE_RATE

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


def write_deck(lines, folder, options=None):
    """A deck of the given lines after the sample's models and cells, written to run.sp in folder.

    The first line is the title. Options given here follow the sign-off's header,
    so they replace its values.
    """
    header = [lines[0], f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}"]
    if options:
        header.append(".options " + " ".join(f"{name}={value}" for name, value in options.items()))
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / "run.sp"
    deck.write_text("\n".join(header + list(lines[1:])) + "\n")
    return deck


def set_parameters(lines, parameters):
    """A deck's lines with each named .param line given its new value."""
    body = []
    for line in lines:
        for name, value in (parameters or {}).items():
            if re.match(rf"^\.param {name}=", line):
                line = f".param {name}={value}"
        body.append(line)
    return body


def template_lines(template, parameters=None):
    """A deck of benches/model with project paths made absolute and its parameters set."""
    lines = (DECKS / template).read_text().splitlines()
    body = [lines[0]] + [re.sub(r"^\.include spice/", f".include {ROOT}/spice/", line) for line in lines[1:]]
    return set_parameters(body, parameters)


def simulate_deck(lines, folder, name, expect=(), options=None):
    """Run one deck in its own folder; fail on any ngspice error or missing figure."""
    deck = write_deck(lines, folder, options)
    print(f"simulating {name} in {folder.name}", flush=True)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if status.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {status.returncode} ({folder / 'run.log'})")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, flags=re.IGNORECASE) and "no error" not in line.lower():
            raise MeasurementError(f"{name}: {line.strip()}")
        if re.search(r"timestep too small", line, flags=re.IGNORECASE):
            raise MeasurementError(f"{name}: {line.strip()}")
    printed = {key: float(value) for key, value in FIGURE.findall(text)}
    missing = [key for key in expect if key not in printed]
    if missing:
        raise MeasurementError(f"{name}: no {', '.join(missing)} in {folder / 'run.log'}")
    for key in expect:
        if not math.isfinite(printed[key]):
            raise MeasurementError(f"{name}: {key} = {printed[key]}")
    return printed


def simulate(template, folder, parameters=None, expect=(), options=None):
    """Run one deck of benches/model in its own folder."""
    return simulate_deck(template_lines(template, parameters), folder, template, expect, options)


@dataclasses.dataclass(frozen=True)
class HeldRecord:
    level: np.ndarray
    slope: np.ndarray
    held: np.ndarray
    settle_mv: float
    cm_step_mv: float


def read_held(table, frequency, records, vdd, warm_up=WARM_UP_FRAMES):
    """Input level and slope at each sampling edge, the held differential top plate and its settling."""
    time = column(table, "time")
    edges = sampling_edges(time, column(table, "clks"), vdd)
    top = column(table, "topp") - column(table, "topn")
    held = held_samples(time, top, edges, READ_DELAY, records, skip=warm_up)
    earlier = held_samples(time, top, edges, READ_DELAY - SETTLE_WINDOW, records, skip=warm_up)
    edges = edges[warm_up:warm_up + records]

    # Take level and slope from the source's own equation, checked against the saved source
    phase = 2 * np.pi * frequency * edges + SOURCE_PHASE
    level = SOURCE_AMPLITUDE * np.sin(phase)
    slope = SOURCE_AMPLITUDE * 2 * np.pi * frequency * np.cos(phase)
    saved = np.interp(edges, time, column(table, "vinps") - column(table, "vinns"))
    if np.max(np.abs(saved - level)) > 2e-3:
        raise MeasurementError("the held deck's source does not follow the tone the bench assumes")

    # Common-mode step from just before the edge to the read
    common = (column(table, "topp") + column(table, "topn")) / 2
    step = np.interp(edges + READ_DELAY, time, common) - np.interp(edges - CM_BEFORE, time, common)
    return HeldRecord(level, slope, held, float(np.max(np.abs(held - earlier)) * 1e3), float(np.mean(step) * 1e3))


def held_record(folder, frequency, records, vdd, warm_up=WARM_UP_FRAMES, clkb_rest=0, options=None, max_step="0.2n"):
    parameters = {"fin": f"{frequency:.10g}", "warmup": warm_up, "records": records, "clkb_rest": clkb_rest,
                  "maxstep": max_step}
    simulate("held.sp", folder, parameters, options=options)
    return read_held(read_table(folder / "held.txt"), frequency, records, vdd, warm_up)


def fit_switch(folder, vdd):
    """The switch's held-sample fit from its own run of the fit tone, and the fit's rms error."""
    record = held_record(folder, FIT_FREQUENCY, FIT_RECORDS, vdd, FIT_WARM_UP_FRAMES, 1, FIT_OPTIONS, FIT_MAX_STEP)
    coefficients, fit_rms = model.fit_held(record.level, record.slope, record.held, SOURCE_AMPLITUDE, FIT_FREQUENCY)
    switch = model.Switch(tuple(float(value) for value in coefficients), SOURCE_AMPLITUDE, FIT_FREQUENCY)
    return switch, fit_rms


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
    """Untrimmed offset and the noise estimate from .noise of the sample's comparator.

    The noise is summed to the bandwidth 1 / (2 tint) of the integration time that
    the offset deck measures, in a deck of its own.
    """
    printed = simulate("comparator.sp", folder, expect=["offset_mv", "tint_ps"])
    tint = printed["tint_ps"] * 1e-12
    if not tint > 0:
        raise MeasurementError(f"comparator integration time {printed['tint_ps']} ps")
    printed.update(simulate("comparator_noise.sp", folder / "noise", {"tint": f"{tint:.6g}"}, expect=["noise_uv"]))
    return printed["offset_mv"] * 1e-3, printed["noise_uv"] * 1e-6, printed


def characterize(folder, vdd):
    """Every model parameter from block runs at this corner and sample."""
    switch, fit_rms = fit_switch(folder / "held_fit", vdd)
    groups, total, _ = group_capacitances(folder / "cdac")
    offset, noise, _ = comparator(folder / "comparator")
    mapping = {
        "temperature_c": float(setting("SIGNOFF_TEMP")),
        "held_coefficients": list(switch.held_coefficients),
        "fit_amplitude_v": switch.fit_amplitude_v,
        "fit_frequency_hz": switch.fit_frequency_hz,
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
    # A unit of a binary group steps the top plates by 2 LSB, the termination unit by 1 LSB
    lsb_per_unit = [2] * (model.GROUPS - 1) + [1]
    weight_error = max(abs(capacitance / (side / 64) - units) * scale
                       for capacitance, units, scale in zip(groups, model.UNITS, lsb_per_unit))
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
        figure("thd_64_dbc", model.held_thd_dbc(params, THD_CYCLES, THD_POINTS, model.AMPLITUDE)),
        figure("quantization_mv", result.quantization_mv),
        figure("ktc_mv", result.ktc_mv),
        figure("comparator_mv", result.comparator_mv),
        figure("sndr_db", result.sndr_db),
    ]
    return lines


def thd_figures(record, switch):
    """Transistor THD of the thd record and the model's for the same edges, with their difference."""
    tone = spectrum.alias_bin(1, THD_CYCLES, THD_POINTS)
    if record.held.size != THD_POINTS:
        raise MeasurementError(f"{record.held.size} held samples where {THD_POINTS} are needed")
    transistors = float(spectrum.thd_dbc(record.held, tone))
    predicted = model.record_thd_dbc(switch, record.level, record.slope, THD_CYCLES)
    return {
        "thd_dbc": transistors,
        "held_amplitude_v": float(spectrum.amplitude(record.held, tone)),
        "cm_step_mv": record.cm_step_mv,
        "settle_mv": record.settle_mv,
        "model_thd_dbc": predicted,
        "thd_delta_db": abs(predicted - transistors),
    }


def bench_thd(folder, vdd):
    switch, fit_rms = fit_switch(folder / "held_fit", vdd)
    (folder / "switch.json").write_text(json.dumps(dataclasses.asdict(switch), indent=1) + "\n")
    record = held_record(folder / "held_thd", THD_FREQUENCY, THD_POINTS, vdd)
    lines = [figure(name, value) for name, value in thd_figures(record, switch).items()]
    lines.append(figure("fit_rms_mv", fit_rms * 1e3))
    print(f"thd bench: model_thd_dbc and fit_rms_mv come from the model fitted at {FIT_FREQUENCY / 1e6:g} MHz,"
          " the other figures from the transistors' 64 held samples", flush=True)
    return lines


BENCHES = {"model": bench_model, "thd": bench_thd}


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
