"""Held-sample reading and THD figures of the model benches"""
import math

import numpy as np
import pytest

from cedfold import model, model_bench
from cedfold.waveform import MeasurementError, read_table

VDD = 1.2
TBIT = 1 / 192e6
TFRAME = 12 * TBIT
FIRST_EDGE = 3 * TBIT
A = model_bench.SOURCE_AMPLITUDE
GAIN = 0.87
OFFSET = 4e-3
TAIL = 1e-3


def source(time, frequency):
    return A * np.sin(2 * np.pi * frequency * time + model_bench.SOURCE_PHASE)


def held_table(frequency=model_bench.FIT_FREQUENCY, records=8, tail=0.0):
    """A held deck's table with exact edges, a settled hold from 3 ns and a known common-mode step."""
    frames = model_bench.WARM_UP_FRAMES + records
    time = np.arange(0, FIRST_EDGE + frames * TFRAME, 10e-12)
    edges = FIRST_EDGE + TFRAME * np.arange(frames)

    # Clock ramps of 100 ps centred on each edge
    knots, values = [0.0], [VDD]
    for edge in edges:
        knots += [edge - 50e-12, edge + 50e-12, edge + TFRAME / 2 - 50e-12, edge + TFRAME / 2 + 50e-12]
        values += [VDD, 0.0, 0.0, VDD]
    clks = np.interp(time, knots, values)

    # Held differential with the gain groups' return before 3 ns and a slow tail after it
    frame = np.clip(np.floor((time - FIRST_EDGE) / TFRAME).astype(int), -1, frames - 1)
    since = time - edges[np.maximum(frame, 0)]
    held = GAIN * source(edges, frequency) + OFFSET
    settled = held[np.maximum(frame, 0)] + tail * np.exp(-(since - 3e-9) / 0.5e-9)
    top = np.where(frame < 0, source(time, frequency), np.where(since < 3e-9, settled + 0.05, settled))

    # Common mode 0.6 V around the edge and 0.55 V through the hold
    common = np.where((since >= 1e-9) & (since < TFRAME - 1e-9) & (frame >= 0), 0.55, 0.6)
    half = source(time, frequency) / 2
    return {
        "time": time,
        "clks": clks,
        "vinps": 0.6 + half,
        "vinns": 0.6 - half,
        "topp": common + top / 2,
        "topn": common - top / 2,
    }


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_held_values_level_slope_and_common_mode_step():
    frequency = model_bench.FIT_FREQUENCY
    record = model_bench.read_held(held_table(frequency), frequency, 8, VDD)
    edges = FIRST_EDGE + TFRAME * np.arange(model_bench.WARM_UP_FRAMES, model_bench.WARM_UP_FRAMES + 8)
    assert np.allclose(record.level, source(edges, frequency), atol=1e-12)
    assert np.allclose(record.held, GAIN * record.level + OFFSET, atol=1e-6)

    # Slope against the source's own derivative, so its sign and 2 pi are checked
    derivative = (source(edges + 1e-12, frequency) - source(edges - 1e-12, frequency)) / 2e-12
    assert np.allclose(record.slope, derivative, rtol=1e-6, atol=1.0)
    assert record.cm_step_mv == pytest.approx(-50.0, abs=1e-6)
    assert record.settle_mv == pytest.approx(0.0, abs=1e-9)


def test_settling_tail_is_reported():
    table = held_table(tail=TAIL)
    record = model_bench.read_held(table, model_bench.FIT_FREQUENCY, 8, VDD)
    after = (model_bench.READ_DELAY - 3e-9) / 0.5e-9
    before = (model_bench.READ_DELAY - model_bench.SETTLE_WINDOW - 3e-9) / 0.5e-9
    expected = TAIL * (math.exp(-before) - math.exp(-after)) * 1e3
    assert record.settle_mv == pytest.approx(expected, rel=1e-3)


def test_read_instant_is_after_the_return_and_before_the_first_comparison():
    assert 4.0e-9 < model_bench.READ_DELAY - model_bench.SETTLE_WINDOW
    assert model_bench.READ_DELAY < TBIT


@pytest.mark.parametrize("column", ["topn", "vinps", "clks"])
def test_missing_column_fails(column):
    table = held_table()
    del table[column]
    with pytest.raises(MeasurementError, match=column):
        model_bench.read_held(table, model_bench.FIT_FREQUENCY, 8, VDD)


def test_source_other_than_the_assumed_tone_fails():
    table = held_table(frequency=model_bench.THD_FREQUENCY)
    with pytest.raises(MeasurementError, match="source"):
        model_bench.read_held(table, model_bench.FIT_FREQUENCY, 8, VDD)


def test_short_record_fails():
    with pytest.raises(MeasurementError, match="sampling edges"):
        model_bench.read_held(held_table(records=8), model_bench.FIT_FREQUENCY, 9, VDD)


def test_garbled_or_missing_file_fails(tmp_path):
    path = tmp_path / "held.txt"
    write_table(path, held_table(records=7))
    record = model_bench.read_held(read_table(path), model_bench.FIT_FREQUENCY, 7, VDD)
    assert np.allclose(record.held, GAIN * record.level + OFFSET, atol=1e-6)

    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        model_bench.read_held(read_table(path), model_bench.FIT_FREQUENCY, 7, VDD)
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt")


def cubic_switch(cubic):
    return model.Switch((0.0, A, 0.0, 0.0, 0.0, cubic * A**3, 0.0), A, model_bench.FIT_FREQUENCY)


def cubic_thd_dbc(cubic):
    return 20 * math.log10((cubic * A**3 / 4) / (A * (1 + 3 * cubic * A**2 / 4)))


def thd_record(switch):
    level, slope = model.tone(model_bench.THD_CYCLES, model_bench.THD_POINTS, A)
    return model_bench.HeldRecord(level, slope, model.held(switch, level, slope), 0.01, -40.0)


def test_thd_figures_of_known_switches():
    transistors, fitted = 0.02, 0.04
    figures = model_bench.thd_figures(thd_record(cubic_switch(transistors)), cubic_switch(fitted))
    assert figures["thd_dbc"] == pytest.approx(cubic_thd_dbc(transistors), abs=0.01)
    assert figures["model_thd_dbc"] == pytest.approx(cubic_thd_dbc(fitted), abs=0.01)
    assert figures["thd_delta_db"] == pytest.approx(cubic_thd_dbc(fitted) - cubic_thd_dbc(transistors), abs=0.01)
    assert 5.5 < figures["thd_delta_db"] < 6.1
    assert figures["held_amplitude_v"] == pytest.approx(A * (1 + 3 * transistors * A**2 / 4), rel=1e-6)
    assert figures["cm_step_mv"] == -40.0 and figures["settle_mv"] == 0.01

    # Swapped, the difference keeps its size
    swapped = model_bench.thd_figures(thd_record(cubic_switch(fitted)), cubic_switch(transistors))
    assert swapped["thd_delta_db"] == pytest.approx(figures["thd_delta_db"], abs=1e-9)


def test_thd_figures_refuse_a_record_of_another_length():
    level, slope = model.tone(71, 16, A)
    switch = cubic_switch(0.02)
    record = model_bench.HeldRecord(level, slope, model.held(switch, level, slope), 0.0, 0.0)
    with pytest.raises(MeasurementError, match="64"):
        model_bench.thd_figures(record, switch)


def test_fit_tone_is_not_the_thd_tone():
    assert model_bench.FIT_FREQUENCY != model_bench.THD_FREQUENCY
    assert model_bench.THD_FREQUENCY == pytest.approx(70.75e6)


def test_main_without_a_run_folder_prints_no_figure(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main(["thd"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_main_refuses_an_unknown_bench(capsys):
    assert model_bench.main(["check"]) == 2
    assert capsys.readouterr().out == ""
