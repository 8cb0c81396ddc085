"""DC levels bench"""
import pytest

from cedfold import dc_bench
from cedfold.waveform import MeasurementError


def test_only_corners_convert_the_end_levels():
    assert dc_bench.with_ends("") is True
    assert dc_bench.with_ends("7") is False


def test_a_garbled_seed_fails():
    with pytest.raises(MeasurementError):
        dc_bench.with_ends("tt_sample_7")


def test_the_deck_is_written_out_whole():
    lines = dc_bench.expand(dc_bench.DECK)
    text = "\n".join(lines)
    assert lines[0] == "Whole converter on sixteen DC levels"
    assert not any(line.lower().startswith(".include") for line in lines)
    assert "$ROOT" not in text
    assert f"{dc_bench.ROOT}/build/sar_cosim.so" in text
    assert "XSEQ" in text and "XCORE" in text
    assert sum(line.startswith(".param ends=") for line in lines) == 1


def test_a_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include benches/no_such_file.inc\n")
    with pytest.raises(MeasurementError):
        dc_bench.expand(deck)


def test_the_bench_fails_without_its_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dc_bench.main() == 1
    assert "=" not in capsys.readouterr().out


def test_the_bench_fails_without_the_sign_off_header(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert dc_bench.main() == 1
    assert "=" not in capsys.readouterr().out
