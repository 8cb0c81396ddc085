"""CPU table of a sign-off run, from synthetic run folders."""
import pytest

from cedfold import cpu_table


def make_run(folder, text, command=True, kind="run"):
    folder.mkdir(parents=True)
    if command:
        (folder / f"{kind}.log.cmd").write_text("ngspice -b run.sp\n")
    if text is not None:
        (folder / "run.log").write_text(text)


def test_times_add_up_by_bench(tmp_path):
    make_run(tmp_path / "spec" / "dc_levels" / "tt", "x\nTotal analysis time (seconds) = 120\n")
    make_run(tmp_path / "spec" / "dc_levels" / "ss_cold", "Total analysis time (seconds) = 60.5\n")
    make_run(tmp_path / "spec" / "skew" / "tt", "Total analysis time (seconds) = 6\n")
    table = cpu_table.tabulate(tmp_path)
    assert table["dc_levels"] == (2, pytest.approx(180.5))
    assert table["skew"] == (1, pytest.approx(6))


def test_a_command_bench_counts_its_decks(tmp_path):
    run = tmp_path / "spec" / "thd" / "tt"
    make_run(run, None, kind="command")
    make_run(run / "held_fit", "Total analysis time (seconds) = 100\n", command=False)
    make_run(run / "held_thd", "Total analysis time (seconds) = 300\n", command=False)
    assert cpu_table.tabulate(tmp_path)["thd"] == (1, pytest.approx(400))


def test_a_fault_is_kept_apart(tmp_path):
    make_run(tmp_path / "spec" / "model" / "tt", "Total analysis time (seconds) = 100\n")
    make_run(tmp_path / "faults" / "column", "patched and built\n")
    make_run(tmp_path / "faults" / "column" / "run" / "spec" / "model" / "tt", "Total analysis time (seconds) = 90\n")
    table = cpu_table.tabulate(tmp_path)
    assert table["model"] == (1, pytest.approx(100))
    assert table["fault column: model"] == (1, pytest.approx(90))
    assert len(table) == 2


def test_a_run_without_a_time_is_shown_as_such(tmp_path):
    make_run(tmp_path / "spec" / "logic_bench" / "tt", None, kind="command")
    make_run(tmp_path / "spec" / "power" / "tt", "no analysis time here\n")
    table = cpu_table.tabulate(tmp_path)
    assert table["logic_bench"] == (1, None)
    assert table["power"] == (1, None)


def test_a_deck_run_without_its_log_fails(tmp_path):
    make_run(tmp_path / "spec" / "skew" / "tt", None)
    with pytest.raises(cpu_table.TableError):
        cpu_table.tabulate(tmp_path)


def test_an_empty_or_missing_run_fails(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.tabulate(tmp_path)
    assert cpu_table.main([str(tmp_path / "none")]) == 1
