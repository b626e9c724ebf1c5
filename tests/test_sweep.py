"""Tests of the sweep records: parsing, worst picks and missing tables."""

import pytest

from snel import sweep


def test_row_line_gives_signoff_verdict():
    line = "row phase_margin, met: 71.48851 deg (at least 45) at ss_cold iload=0.0001; 3 values from 71.489 to 84.896"
    entry = sweep.row_lines([line, "loop tt iload=0.001: pm_deg=80"])["phase_margin"]
    assert entry["status"] == "met"
    assert entry["worst"] == 71.48851
    assert entry["where"] == "ss_cold iload=0.0001"


def test_row_line_of_one_value_and_a_miss():
    line = "row psrr_1m, missed: 8.547477 dB (at least 20) at tt iload=0.005 temp=-40.0 vdd=2.2"
    entry = sweep.row_lines([line])["psrr_1m"]
    assert (entry["status"], entry["worst"]) == ("missed", 8.547477)
    assert entry["where"] == "tt iload=0.005 temp=-40.0 vdd=2.2"

    line = "row psrr_1m_feedforward, missed: 6.751301 dB (at least 30) at ss_cold iload=0.0001; 10 values from 6.7513 to 9.522, 10 outside"
    entry = sweep.row_lines([line])["psrr_1m_feedforward"]
    assert (entry["status"], entry["worst"], entry["where"]) == ("missed", 6.751301, "ss_cold iload=0.0001")


def test_row_line_without_figure_keeps_its_status():
    line = "row psrr_10k, not measured: 3 of 200 runs gave no value: at tt sample 94, ngspice: Error; see x/run.log"
    entry = sweep.row_lines([line])["psrr_10k"]
    assert entry["status"] == "not measured"
    assert entry["worst"] is None
    assert sweep.worst_text(entry) == "none"


@pytest.mark.parametrize("line", ["row phase_margin met 71 deg", "row vout, met: fast % (at most 2) at tt",
                                  "row vout, met: 0.1 %"])
def test_garbled_row_line_fails(line):
    with pytest.raises(sweep.SweepError, match="unparsed"):
        sweep.row_lines([line])


def test_row_without_verdict_fails():
    with pytest.raises(sweep.SweepError, match="no row line"):
        sweep.row_verdict({}, "phase_margin")


def test_judge_bounds_and_nan():
    assert sweep.judge(45.0, 45, None) == "met"
    assert sweep.judge(44.9, 45, None) == "missed"
    assert sweep.judge(1.33, None, 1.32) == "missed"
    assert sweep.judge(float("nan"), None, 1.32) == "failed"


def test_bench_line_is_parsed():
    line = "loop ss_hot_low iload=0.0001 temp=125.0 vdd=2.2: gain_db=94.4, ugf_hz=2.7e+06, pm_deg=58.62"
    found = sweep.bench_figures([line, "row phase_margin, met on the schematic: 58 deg"])
    assert [(r["figure"], r["value"]) for r in found] == [("loop.gain_db", 94.4), ("loop.ugf_hz", 2.7e6),
                                                          ("loop.pm_deg", 58.62)]
    assert found[0]["where"] == "iload=0.0001 temp=125.0 vdd=2.2"


def test_garbled_figure_fails():
    with pytest.raises(sweep.SweepError, match="unparsed"):
        sweep.bench_figures(["ota tt temp=27.0 vdd=3.3: gain_db=fast"])


def test_no_figures_fail():
    with pytest.raises(sweep.SweepError):
        sweep.bench_figures(["Not a sign-off."])


def test_missing_values_table_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="cannot read"):
        sweep.read_values(str(tmp_path))


def test_garbled_values_table_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("a,b\n1,2\n")
    with pytest.raises(sweep.SweepError, match="not a values table"):
        sweep.read_values(str(tmp_path))


def test_lost_runs_are_listed():
    lines = ["row phase_margin, met: 58.2 deg (at least 45) at ff_hot iload=0.0001",
             "row psrr_10k, not measured: 3 of 200 runs gave no value: at tt sample 94, ngspice: Error; see x/run.log"]
    assert sweep.unmeasured(lines) == [lines[1]]


def test_lost_runs_are_written(tmp_path):
    path = tmp_path / "doc.md"
    with open(path, "w") as doc:
        sweep.write_unmeasured(doc, ["row psrr_10k, not measured: 3 of 200 runs gave no value; see x/run.log"], "## Lost\n\n")
    text = path.read_text()
    assert "- psrr_10k, not measured: 3 of 200 runs gave no value\n" in text
    assert "see x" not in text


def sample_log(tmp_path, name, text):
    folder = tmp_path / "spec" / "loop" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_printed_samples_keep_what_the_bench_printed(tmp_path):
    sample_log(tmp_path, "tt_iload_0.0001_temp_-40.0_vdd_2.2_sample_1", "gain_db = 95.2\npm_deg              =  6.77e+01\n")
    sample_log(tmp_path, "tt_iload_0.0001_temp_-40.0_vdd_2.2_sample_2", "Error: Transient op failed\n")
    sample_log(tmp_path, "tt_iload_0.0001_temp_-40.0_vdd_2.2", "pm_deg = 50\n")
    row = {"name": "phase_margin_mismatch", "figure": "loop.pm_deg"}
    found = sweep.printed_samples(str(tmp_path), row, 200, "configured")
    assert [(r["where"], r["value"]) for r in found] == [("tt iload=0.0001 temp=-40.0 vdd=2.2 sample 1", 67.7)]
    assert found[0]["netlist"] == "configured"


def test_printed_samples_of_a_missing_bench_are_none(tmp_path):
    assert sweep.printed_samples(str(tmp_path), {"name": "x", "figure": "psrr.psrr_10k_db"}, 200, "configured") == []


def test_netlist_label_names_a_mix():
    extracted, schematic = {"netlist": "configured"}, {"netlist": "schematic"}
    assert sweep.netlist_label([extracted, extracted]) == "extracted"
    assert sweep.netlist_label([schematic]) == "schematic"
    assert sweep.netlist_label([schematic, extracted]) == "extracted and schematic"


def test_run_netlist_needs_one_label():
    assert sweep.run_netlist([{"netlist": "configured"}], "run0") == "configured"
    with pytest.raises(sweep.SweepError, match="expected one"):
        sweep.run_netlist([{"netlist": "configured"}, {"netlist": "schematic"}], "run0")
