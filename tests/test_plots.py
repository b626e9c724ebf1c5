"""Tests of the netlist label on the README plots."""

import pytest

from snel import plots
from snel.measure import MeasureError

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, *labels):
    rows = "".join(f"phase_margin,tt iload=0.0001,65.9,deg,{label}\n" for label in labels)
    (tmp_path / "values.csv").write_text(HEADER + rows)
    return str(tmp_path)


def test_configured_runs_are_extracted(tmp_path):
    assert plots.netlist_kind(values(tmp_path, "configured", "configured")) == "extracted core"


@pytest.mark.parametrize("labels", [("configured", "schematic"), ("schematic", "configured")])
def test_any_schematic_run_labels_the_plot_schematic(tmp_path, labels):
    assert plots.netlist_kind(values(tmp_path, *labels)) == "schematic"


def test_missing_values_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        plots.netlist_kind(str(tmp_path))


def test_empty_values_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no figures"):
        plots.netlist_kind(values(tmp_path))
