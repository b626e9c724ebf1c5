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
def test_a_mix_of_runs_names_both(tmp_path, labels):
    assert plots.netlist_kind(values(tmp_path, *labels)) == "extracted and schematic"


def test_schematic_runs_are_schematic(tmp_path):
    assert plots.netlist_kind(values(tmp_path, "schematic")) == "schematic"


def test_missing_values_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        plots.netlist_kind(str(tmp_path))


def test_empty_values_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no figures"):
        plots.netlist_kind(values(tmp_path))


def test_run_folders_read_their_conditions(tmp_path):
    for name in ("tt_iload_0.0001", "tt_iload_0.005", "tt_temp_-40_vdd_3.3", "ss_cold_iload_0.005", "tt2"):
        (tmp_path / "loop" / name).mkdir(parents=True)
    found = plots.run_folders(str(tmp_path), "loop", "tt")
    assert [conditions for conditions, _ in found] == [{"iload": 1e-4}, {"iload": 5e-3}, {"temp": -40, "vdd": 3.3}]
    assert [conditions for conditions, _ in plots.run_folders(str(tmp_path), "loop", "ss_cold")] == [{"iload": 5e-3}]


def test_run_folders_read_the_code(tmp_path):
    for name in ("tt_code_3_iload_0.0001", "tt_code_2_iload_0.0001"):
        (tmp_path / "change" / name).mkdir(parents=True)
    found = plots.run_folders(str(tmp_path), "change", "tt")
    assert [conditions for conditions, _ in found] == [{"code": 2, "iload": 1e-4}, {"code": 3, "iload": 1e-4}]


def test_missing_runs_fail(tmp_path):
    (tmp_path / "loop" / "tt_iload_0.0001").mkdir(parents=True)
    with pytest.raises(MeasureError, match="no loop runs at ff_hot"):
        plots.run_folders(str(tmp_path), "loop", "ff_hot")
    with pytest.raises(MeasureError, match="no psrr runs"):
        plots.bench_runs(str(tmp_path), "psrr")


def test_garbled_table_fails(tmp_path):
    (tmp_path / "psrr.txt").write_text("frequency rejection\n100 60.1\n1000 fast\n")
    with pytest.raises(MeasureError, match="cannot read"):
        plots.read_table(str(tmp_path / "psrr.txt"), 2)
    (tmp_path / "psrr.txt").write_text("frequency rejection\n100 60.1\n1000 nan\n")
    with pytest.raises(MeasureError, match="finite"):
        plots.read_table(str(tmp_path / "psrr.txt"), 2)


def test_loaded_run_picks_the_load(tmp_path):
    for name in ("tt_iload_0.0001", "tt_iload_0.005", "ss_cold_iload_0.005"):
        (tmp_path / "line" / name).mkdir(parents=True)
    assert plots.loaded_run(str(tmp_path), "line", "tt", 5e-3).endswith("tt_iload_0.005")
    with pytest.raises(MeasureError, match="expected one line run at tt and 1 mA, found 0"):
        plots.loaded_run(str(tmp_path), "line", "tt", 1e-3)
