"""Tests of the layout rule figures on small drawn cases with known answers."""

import os

import klayout.db as db
import pytest

from layout import rules

CASES = os.path.join(os.path.dirname(__file__), "cases")


def draw(path, shapes):
    """Write a one-cell GDS of (layer, datatype, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, datatype, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def nmos_and_tie(gap):
    """An N+ area 1 um wide whose far edge lies gap um from a contacted substrate tie."""
    tie = gap
    return [(1, 0, 0, 0, 1, 1),
            (1, 0, tie, 0, tie + 1, 1), (14, 0, tie - 0.2, -0.2, tie + 1.2, 1.2), (6, 0, tie + 0.4, 0.4, tie + 0.56, 0.56)]


def measure(path):
    layout, cell = rules.read_top(path)
    return layout, cell


@pytest.mark.parametrize("gap", [15.0, 25.0])
def test_tie_distance_reads_the_gap(tmp_path, gap):
    layout, cell = measure(draw(tmp_path / "tie.gds", nmos_and_tie(gap)))
    distance = rules.tie_distance(layout, cell)
    assert distance == pytest.approx(gap + 0.0, abs=0.02)
    assert (distance <= rules.TIE_LIMIT) == (gap < 20)


def test_tie_inside_an_nwell_does_not_count(tmp_path):
    shapes = nmos_and_tie(5.0) + [(31, 0, 4.5, -1, 7, 2)]
    layout, cell = measure(draw(tmp_path / "well.gds", shapes))
    with pytest.raises(rules.RuleError, match="no substrate tie"):
        rules.tie_distance(layout, cell)


def two_lines(metal, width, space, length=5.0):
    layer, datatype = rules.METALS[metal]
    return [(layer, datatype, 0, 0, width, length), (layer, datatype, width + space, 0, 2 * width + space, length)]


@pytest.mark.parametrize("metal,width,space,slack", [
    ("Metal2", 0.5, 0.24, 0.0),
    ("Metal2", 0.5, 0.23, -0.01),
    ("Metal1", 0.4, 0.22, 0.0),
    ("Metal1", 0.4, 0.21, -0.01),
    ("Metal5", 0.4, 0.30, 0.06),
])
def test_wide_line_space_at_and_under_the_rule(tmp_path, metal, width, space, slack):
    layout, cell = measure(draw(tmp_path / "lines.gds", two_lines(metal, width, space)))
    found, least = rules.wide_line_spaces(layout, cell)
    assert found == pytest.approx(slack, abs=1e-6)
    assert least[metal] == pytest.approx(space, abs=1e-6)


def test_narrow_lines_are_not_judged(tmp_path):
    layout, cell = measure(draw(tmp_path / "narrow.gds", two_lines("Metal2", 0.38, 0.21)))
    assert rules.wide_line_spaces(layout, cell) == (rules.SEARCH, {})


def test_short_run_is_not_judged(tmp_path):
    layout, cell = measure(draw(tmp_path / "short.gds", two_lines("Metal3", 0.5, 0.21, length=0.9)))
    assert rules.wide_line_spaces(layout, cell)[0] == rules.SEARCH


def test_very_wide_lines_need_the_larger_space(tmp_path):
    layout, cell = measure(draw(tmp_path / "plates.gds", two_lines("Metal4", 12.0, 0.5, length=12.0)))
    assert rules.wide_line_spaces(layout, cell)[0] == pytest.approx(0.5 - 0.6, abs=1e-6)


@pytest.mark.parametrize("values", [[0.3, -0.02, 0.1], [0.1, -0.02, 0.3], [-0.02, 0.3, 0.1]])
def test_least_slack_in_any_order(values):
    assert rules.least_slack(values) == -0.02


def test_missing_layout_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 1
    assert "no layout" in capsys.readouterr().err


def test_garbled_layout_fails(capsys):
    assert rules.main([os.path.join(CASES, "garbled.gds")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_figures_are_printed(tmp_path, capsys):
    path = draw(tmp_path / "both.gds", nmos_and_tie(15.0) + two_lines("Metal2", 0.5, 0.24))
    assert rules.main([path]) == 0
    out = capsys.readouterr().out
    assert "tie_distance_um = 15.00" in out
    assert "wide_space_slack_um = 0.000" in out


def test_netlist_of_the_measured_cell_passes(tmp_path, capsys):
    path = draw(tmp_path / "case.gds", nmos_and_tie(15.0))
    netlist = tmp_path / "case.spice"
    netlist.write_text("* case, extracted by Magic\n.subckt case a b\n.ends\n")
    assert rules.main([path, "--netlist", str(netlist)]) == 0


def test_netlist_of_another_cell_fails(tmp_path, capsys):
    path = draw(tmp_path / "case.gds", nmos_and_tie(15.0))
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    assert rules.main([path, "--netlist", str(netlist)]) == 1
    assert "no subcircuit case" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    path = draw(tmp_path / "case.gds", nmos_and_tie(15.0))
    assert rules.main([path, "--netlist", str(tmp_path / "absent.spice")]) == 1
    assert "cannot read the netlist" in capsys.readouterr().err
