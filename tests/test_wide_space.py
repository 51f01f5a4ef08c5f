import os

import klayout.db as db
import pytest

from layout_scripts import load

wide_space = load("wide_space")

# SG13G2 Layout Rules, section 5.25, TM2.bR, as the kit's rule table gives it
LIMITS = {"space": 5.0, "width": 5.0, "run": 50.0}


def layout_with(boxes, ind=()):
    """A one-cell layout with TopMetal2 boxes (and IND boxes), in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    metal = layout.layer(*wide_space.TOPMETAL2)
    for box in boxes:
        cell.shapes(metal).insert(db.DBox(*box))
    for box in ind:
        cell.shapes(layout.layer(*wide_space.IND)).insert(db.DBox(*box))
    return layout, cell


def found(boxes, ind=()):
    layout, cell = layout_with(boxes, ind)
    return wide_space.violations(layout, cell, LIMITS)


def test_two_wide_lines_two_apart_over_sixty():
    assert found([(0, 0, 60, 7), (0, 9, 60, 16)]) == [(30.0, 8.0, 2.0, 60.0)]


def test_one_wide_line_beside_a_narrow_one():
    assert found([(0, 0, 60, 7), (0, 10, 60, 12)]) == [(30.0, 8.5, 3.0, 60.0)]


def test_vertical_lines():
    assert found([(0, 0, 7, 60), (10, 0, 17, 60)]) == [(8.5, 30.0, 3.0, 60.0)]


def test_run_offset_reports_the_overlap():
    assert found([(0, 0, 60, 7), (5, 9, 70, 16)]) == [(32.5, 8.0, 2.0, 55.0)]


@pytest.mark.parametrize("boxes", [
    [(0, 0, 60, 7), (0, 12, 60, 19)],        # 5.0 um apart
    [(0, 0, 50, 7), (0, 9, 50, 16)],         # a run of 50.0 um
    [(0, 0, 60, 5), (0, 7, 60, 12)],         # neither wider than 5.0 um
    [(0, 0, 60, 7), (61, 9, 120, 16)],       # side by side with no run
])
def test_within_the_rule(boxes):
    assert found(boxes) == []


def test_inductor_region_is_not_checked():
    assert found([(0, 0, 60, 7), (0, 9, 60, 16)], ind=[(-1, -1, 61, 17)]) == []


def test_command_fails_on_a_pair(tmp_path, capsys, monkeypatch):
    layout, _ = layout_with([(0, 0, 60, 7), (0, 9, 60, 16)])
    path = tmp_path / "top.gds"
    layout.write(str(path))
    monkeypatch.setattr(wide_space, "rule", lambda root: LIMITS)
    assert wide_space.main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("TM2.bR at (30.00, 8.00): 2.00 um apart over 60.0 um")
    assert lines[-1] == "top: 1 TM2.bR"


def test_missing_rule_table_fails(tmp_path):
    with pytest.raises(wide_space.RuleError, match="no rule table"):
        wide_space.rule(tmp_path)


def test_two_top_cells_fail(tmp_path, monkeypatch):
    layout, _ = layout_with([(0, 0, 10, 10)])
    layout.create_cell("other")
    path = tmp_path / "top.gds"
    layout.write(str(path))
    monkeypatch.setattr(wide_space, "rule", lambda root: LIMITS)
    with pytest.raises(wide_space.RuleError, match="2 top cells"):
        wide_space.main([str(path)])


def test_kit_rule_table():
    assert wide_space.rule(os.environ.get("PDK_ROOT", "/opt/pdk")) == LIMITS
