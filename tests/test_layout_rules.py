"""Tests of the latch-up and wide-metal rule measurement."""
import math

import klayout.db as klayout_db
import pytest

from cedfold import layout_rules


def write_layout(path, shapes):
    """Write a one-cell GDS from (layer, datatype, x1, y1, x2, y2) boxes in um."""
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rules_case")
    for layer, datatype, *corners in shapes:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(klayout_db.DBox(*corners))
    layout.write(str(path))
    return path


def by_rule(results):
    return {result["rule"]: result for result in results}


# Build one N+ area at a chosen distance from a substrate tie
def tie_case(distance):
    tie = [(1, 0, 0.0, 0.0, 1.0, 1.0), (14, 0, -0.2, -0.2, 1.2, 1.2)]
    n_area = [(1, 0, 1.0 + distance, 0.0, 1.5 + distance, 1.0)]
    return tie, n_area


def test_tie_within_reach_passes(tmp_path):
    tie, n_area = tie_case(19.0)
    results = by_rule(layout_rules.measure(write_layout(tmp_path / "near.gds", tie + n_area)))
    assert results["LU.b"]["violations"] == 0
    # the far edge of the N+ area lies 19.5 um from the tie
    assert results["LU.b"]["worst_um"] == pytest.approx(19.5, abs=0.05)


def test_tie_out_of_reach_fails(tmp_path):
    tie, n_area = tie_case(21.0)
    results = by_rule(layout_rules.measure(write_layout(tmp_path / "far.gds", tie + n_area)))
    assert results["LU.b"]["violations"] == 1
    assert results["LU.b"]["worst_um"] == pytest.approx(21.5, abs=0.05)


@pytest.mark.parametrize("near_first", [True, False])
def test_tie_worst_area_in_either_order(tmp_path, near_first):
    tie, near = tie_case(19.0)
    _, far = tie_case(21.0)
    # move the far area above the near one so that both are separate areas
    far = [(layer, datatype, x1, y1 + 5.0, x2, y2 + 5.0) for layer, datatype, x1, y1, x2, y2 in far]
    shapes = tie + (near + far if near_first else far + near)
    result = by_rule(layout_rules.measure(write_layout(tmp_path / "both.gds", shapes)))["LU.b"]
    assert result["areas"] == 2
    assert result["violations"] == 1
    # its far corner lies 21.5 um right of and 5 um above the tie's corner
    assert result["worst_um"] == pytest.approx(math.hypot(21.5, 5.0), abs=0.05)


def test_n_area_inside_nwell_is_not_judged(tmp_path):
    tie, n_area = tie_case(30.0)
    well = [(31, 0, 20.0, -5.0, 40.0, 6.0)]
    result = by_rule(layout_rules.measure(write_layout(tmp_path / "well.gds", tie + n_area + well)))["LU.b"]
    assert result["areas"] == 0
    assert result["violations"] == 0


def test_no_tie_at_all_fails(tmp_path):
    _, n_area = tie_case(1.0)
    result = by_rule(layout_rules.measure(write_layout(tmp_path / "untied.gds", n_area)))["LU.b"]
    assert result["violations"] == 1


# Build two wide Metal2 lines over a 2 um run
def metal2_pair(space):
    return [(10, 0, 0.0, 0.0, 2.0, 0.5), (10, 0, 0.0, 0.5 + space, 2.0, 1.0 + space)]


@pytest.mark.parametrize("space, violations", [(0.23, 1), (0.25, 0)])
def test_wide_metal2_space(tmp_path, space, violations):
    results = by_rule(layout_rules.measure(write_layout(tmp_path / "metal2.gds", metal2_pair(space))))
    assert results["Mn.e"]["violations"] == violations
    assert results["Mn.e"]["worst_um"] == pytest.approx(space, abs=1e-3)


@pytest.mark.parametrize("tight_first", [True, False])
def test_wide_metal2_worst_pair_in_either_order(tmp_path, tight_first):
    tight = metal2_pair(0.23)
    loose = [(layer, datatype, x1 + 10.0, y1, x2 + 10.0, y2) for layer, datatype, x1, y1, x2, y2 in metal2_pair(0.25)]
    shapes = tight + loose if tight_first else loose + tight
    result = by_rule(layout_rules.measure(write_layout(tmp_path / "pairs.gds", shapes)))["Mn.e"]
    assert result["violations"] == 1
    assert result["worst_um"] == pytest.approx(0.23, abs=1e-3)


def test_narrow_lines_are_not_judged_as_wide(tmp_path):
    # 0.3 um lines are not wider than 0.39 um, so 0.22 um meets the plain Mn.b space
    shapes = [(10, 0, 0.0, 0.0, 2.0, 0.3), (10, 0, 0.0, 0.52, 2.0, 0.82)]
    result = by_rule(layout_rules.measure(write_layout(tmp_path / "narrow.gds", shapes)))["Mn.e"]
    assert result["violations"] == 0


def test_short_run_is_not_judged(tmp_path):
    # a parallel run of 0.8 um is under the rule's 1 um
    shapes = [(10, 0, 0.0, 0.0, 0.8, 0.5), (10, 0, 0.0, 0.73, 0.8, 1.23)]
    result = by_rule(layout_rules.measure(write_layout(tmp_path / "short.gds", shapes)))["Mn.e"]
    assert result["violations"] == 0


def test_wide_metal1_uses_its_own_bound(tmp_path):
    shapes = [(8, 0, 0.0, 0.0, 2.0, 0.4), (8, 0, 0.0, 0.61, 2.0, 1.01)]
    result = by_rule(layout_rules.measure(write_layout(tmp_path / "metal1.gds", shapes)))["M1.e"]
    assert result["violations"] == 1
    assert result["worst_um"] == pytest.approx(0.21, abs=1e-3)


def test_command_fails_on_a_violation(tmp_path, capsys):
    path = write_layout(tmp_path / "bad.gds", metal2_pair(0.23))
    assert layout_rules.main([str(path)]) == 1
    assert "Mn.e: least space 0.230 um" in capsys.readouterr().out


def test_command_passes_a_clean_layout(tmp_path):
    tie, n_area = tie_case(5.0)
    path = write_layout(tmp_path / "clean.gds", tie + n_area + metal2_pair(0.3))
    assert layout_rules.main([str(path)]) == 0


def test_missing_gds_fails(tmp_path, capsys):
    assert layout_rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file" * 10)
    assert layout_rules.main([str(path)]) == 2
