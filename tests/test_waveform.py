"""Waveform tables, held samples and codes read from synthetic records."""
import numpy as np
import pytest

from cedfold import codes, held, post, wake, waveform
from cedfold.waveform import MeasurementError

VDD = 1.2


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_table_reads_back(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    table = waveform.read_table(write_table(tmp_path / "a.txt", ["time", "v(x)"], [time, 2 * time]))
    assert table["v(x)"][-1] == pytest.approx(2e-9)


@pytest.mark.parametrize("text", ["", "time x\n", "time x\n0 1\n1e-9 zz\n", "time x\n0 1\n1e-9\n", "time x\n0 nan\n1e-9 1\n"])
def test_empty_short_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        waveform.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        waveform.read_table(tmp_path / "none.txt")


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 4, 401)
    clock = np.where((time % 2) < 1, 0.0, 1.0)
    assert waveform.crossings(time, clock, 0.5, +1)[0] == pytest.approx(1.0, abs=0.011)
    assert waveform.crossings(time, clock, 0.5, -1)[0] == pytest.approx(2.0, abs=0.011)


def test_held_samples_read_after_the_edge():
    time = np.linspace(0, 100e-9, 10001)
    ramp = time * 1e6
    values = held.held_samples(time, ramp, np.array([10e-9, 30e-9, 50e-9]), 2.6e-9, 2, skip=1)
    assert values == pytest.approx([32.6e-3, 52.6e-3], abs=1e-6)


def test_too_few_edges_fail():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        held.held_samples(time, time, np.array([10e-9]), 2.6e-9, 2)


def strobe_record(code_changes, valid_edges, tbit=5.2e-9, step=10e-12, length=200e-9):
    """Code bits that change at the given times, and a valid strobe one period wide at each edge."""
    time = np.arange(0, length, step)
    value = np.zeros_like(time, dtype=int)
    for start, code in code_changes:
        value[time >= start] = code
    table = {"time": time}
    for bit in range(8):
        table[f"code{bit}"] = VDD * ((value >> bit) & 1).astype(float)
    strobe = np.zeros_like(time)
    for edge in valid_edges:
        strobe[(time >= edge) & (time < edge + tbit)] = VDD
    table["valid"] = strobe
    return table


def test_codes_read_at_valid():
    table = strobe_record([(10e-9, 200), (60e-9, 17)], [12.6e-9, 62.6e-9])
    assert [code for _, code in codes.read_codes(table, VDD)] == [200, 17]


def test_code_changing_on_the_valid_edge_fails():
    table = strobe_record([(10e-9, 200), (62.6e-9 + 5e-12, 85)], [12.6e-9, 62.6e-9])
    for name in codes.BITS:
        table[name] = np.convolve(table[name], np.ones(9) / 9, mode="same")
    with pytest.raises(MeasurementError):
        codes.read_codes(table, VDD)


def test_no_valid_code_is_a_failure():
    table = strobe_record([(10e-9, 200)], [])
    with pytest.raises(MeasurementError):
        codes.read_codes(table, VDD)


def test_wake_finds_the_first_code_within_bound():
    flagged = [(0.30e-6, 120), (0.36e-6, 125), (0.42e-6, 127), (0.48e-6, 128), (0.55e-6, 128), (0.61e-6, 127)]
    result = wake.wake_figures(0.05e-6, flagged)
    assert result["wake_us"] == pytest.approx(0.37, abs=1e-9)
    assert result["first_err_lsb"] == 8


def test_wake_ignores_codes_before_release():
    flagged = [(0.01e-6, 3), (0.30e-6, 128), (0.36e-6, 128), (0.42e-6, 128), (0.48e-6, 128)]
    assert wake.wake_figures(0.05e-6, flagged)["wake_us"] == pytest.approx(0.25, abs=1e-9)


def test_post_fails_without_a_figure_on_a_garbled_table(tmp_path, monkeypatch, capsys):
    (tmp_path / "codes.txt").write_text("time valid\n0 0\n1e-9 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["convert"]) == 1
    assert "=" not in capsys.readouterr().out


def test_post_fails_on_a_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["wake"]) == 1
    assert capsys.readouterr().out == ""


def converter_record(levels, codes_out, tbit=1 / 192e6, step=50e-12, withheld=0):
    """A converter run from its first sampling edge at 4 periods: one level a frame, each code flagged 9.5
    periods after its sampling edge, from the fifth frame on if VALID is withheld."""
    frame = 12 * tbit
    first = 4 * tbit
    length = first + (len(levels) + 1) * frame
    time = np.arange(0, length, step)
    clks = np.where(((time - first) % frame) < frame / 2, 0.0, VDD)
    clks[time < first] = VDD
    vin = np.full_like(time, levels[0])
    for index, level in enumerate(levels):
        vin[time >= first + (index - 1) * frame + 2 * tbit] = level
    changes = [(first + index * frame + 9 * tbit, code) for index, code in enumerate(codes_out)]
    strobes = [edge + tbit / 2 for edge, _ in changes[withheld:]]
    table = strobe_record(changes, strobes, tbit=tbit, step=step, length=length)
    table["time"] = time
    table["clks"] = clks
    table["vinps"] = 0.6 + vin / 2
    table["vinns"] = 0.6 - vin / 2
    return table


LEVELS = list(-0.6 + (np.arange(16) + 0.5) * 1.2 / 16) + [-0.6 + 2.5 * codes.LSB, 0.6 - 2.5 * codes.LSB]


def ideal_codes(levels, top=255):
    """An ideal converter's codes, clipped at top; the small offset keeps exact transitions from rounding down."""
    return [min(int(np.floor((level + 0.6) / codes.LSB + 1e-9)), top) for level in levels]


def test_dc_levels_of_an_ideal_converter():
    ideal = ideal_codes(LEVELS)
    result = post.dc_levels(converter_record(LEVELS, ideal), VDD)
    assert result["max_err_lsb"] < 0.6
    assert result["end_err_lsb"] < 0.6
    assert result["gain_err_pct"] == pytest.approx(0.0, abs=0.5)


def test_dc_levels_show_a_clipped_top_end():
    clipped = ideal_codes(LEVELS, top=int(np.floor((0.577 + 0.6) / codes.LSB)))
    result = post.dc_levels(converter_record(LEVELS, clipped), VDD)
    assert result["end_err_lsb"] > 2


def test_dc_levels_need_all_sixteen_levels():
    ideal = ideal_codes(LEVELS)
    with pytest.raises(MeasurementError):
        post.dc_levels(converter_record(LEVELS[2:], ideal[2:]), VDD)


def test_dc_levels_read_the_frames_whose_valid_is_withheld():
    ideal = ideal_codes(LEVELS)
    result = post.dc_levels(converter_record(LEVELS, ideal, withheld=4), VDD)
    assert result["max_err_lsb"] < 0.6


def test_dc_levels_see_a_wrong_code_in_a_withheld_frame():
    wrong = ideal_codes(LEVELS)
    wrong[1] += 3
    result = post.dc_levels(converter_record(LEVELS, wrong, withheld=4), VDD)
    assert result["max_err_lsb"] > 2


def test_dc_levels_see_a_wrong_code_in_the_first_frame():
    wrong = ideal_codes(LEVELS)
    wrong[0] += 3
    result = post.dc_levels(converter_record(LEVELS, wrong, withheld=4), VDD)
    assert result["max_err_lsb"] > 2


def test_code_read_outside_the_record_fails():
    table = strobe_record([(10e-9, 200)], [12.6e-9])
    with pytest.raises(MeasurementError):
        codes.codes_at(table, VDD, [250e-9])


def test_dc_levels_of_a_sample_stop_after_the_sixteen_levels():
    ideal = ideal_codes(LEVELS)
    result = post.dc_levels(converter_record(LEVELS[:16], ideal[:16], withheld=4), VDD, ends=False)
    assert result["max_err_lsb"] < 0.6
    assert "end_err_lsb" not in result


def test_dc_levels_of_a_sample_refuse_end_levels():
    ideal = ideal_codes(LEVELS)
    with pytest.raises(MeasurementError):
        post.dc_levels(converter_record(LEVELS, ideal), VDD, ends=False)


def test_dc_levels_at_a_corner_need_both_end_levels():
    ideal = ideal_codes(LEVELS)
    with pytest.raises(MeasurementError):
        post.dc_levels(converter_record(LEVELS[:17], ideal[:17]), VDD)
