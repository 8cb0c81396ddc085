"""Datasheet plots"""
import pytest

from cedfold import datasheet_plots
from cedfold.waveform import MeasurementError


def run_folder(tmp_path, files):
    folder = tmp_path / "spec" / "dc_levels" / "tt"
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    return tmp_path


def test_supply_of_a_deck_bench(tmp_path):
    run = run_folder(tmp_path, {"run.sp": "title\n.param vdd=1.08\n"})
    assert datasheet_plots.deck_supply(run, "dc_levels", "tt") == pytest.approx(1.08)


def test_supply_of_a_command_bench_comes_from_its_header(tmp_path):
    run = run_folder(tmp_path, {"run.sp": "title\n.include header.spice\n", "header.spice": "* tt\n.param vdd=1.32\n"})
    assert datasheet_plots.deck_supply(run, "dc_levels", "tt") == pytest.approx(1.32)


def test_two_supplies_fail(tmp_path):
    run = run_folder(tmp_path, {"run.sp": ".param vdd=1.2\n", "header.spice": ".param vdd=1.08\n"})
    with pytest.raises(MeasurementError):
        datasheet_plots.deck_supply(run, "dc_levels", "tt")


def test_no_supply_fails(tmp_path):
    run = run_folder(tmp_path, {"run.sp": "title\n"})
    with pytest.raises(MeasurementError):
        datasheet_plots.deck_supply(run, "dc_levels", "tt")
