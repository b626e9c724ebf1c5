"""Tests of the datasheet generator."""

import json
import pathlib
import shutil

import pytest

from snel import datasheet
from snel.datasheet import DatasheetError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"

CONFIG = """
name = "snel"

[[cell]]
name = "snel_core"
layout = "build/gds/snel_core.gds"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 125
res = "bcs"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = {iload = [1e-4, 1e-3, 5e-3]}

[[spec]]
name = "vout"
figure = "dc.vout_err_pct"
max = 2.0
unit = "%"
at = {vdd = [2.2, 3.3, 3.6], temp = [-40, 27, 125]}

[[spec]]
name = "psrr_1m"
figure = "psrr.psrr_1m_db"
min = 20
unit = "dB"
at = {iload = 5e-3}
stretch = true

[[spec]]
name = "model_pm"
figure = "model.pm_error_deg"
max = 5
unit = "deg"

[[spec]]
name = "code_vout"
figure = "dc.vout_err_pct"
max = 2.0
unit = "%"
at = {code = [0, 1, 2, 3, 4, 5, 6, 7], vdd = [2.2, 3.6]}

[[spec]]
name = "code_phase_margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = {code = [0, 1, 2, 3, 4, 5, 6, 7], iload = 1e-4}

[[spec]]
name = "code_psrr_10k"
figure = "psrr.psrr_10k_db"
min = 40
unit = "dB"
at = {code = [0, 1, 2, 3, 4, 5, 6, 7], iload = 5e-3}

[[spec]]
name = "code_change_settle_down"
figure = "change.settle_down_us"
max = 20
unit = "us"
at = {code = [2, 3], iload = [1e-4, 5e-3]}
"""

PENDING = """# open items
snel:spec:model_pm          no figure yet
psrr_1m                     stretch row missed
"""

LOOP_LOG = "pm_deg              =  6.592508e+01\npm_noload_deg       =  {value}\n"


SPEC_CHECK = {"status": "fail", "items": [
    {"name": "phase_margin", "status": "pass",
     "text": "58.2 deg (at least 45) at ff_hot iload=0.0001; 6 values from 58.2 to 83.163"},
    {"name": "vout", "status": "pass", "text": "0.144095 % (at most 2) at ff_hot temp=-40 vdd=2.2; 3 values from 0.0696 to 0.1441"},
    {"name": "code_vout", "status": "pass", "text": "0.2 % (at most 2) at tt code=7 vdd=2.2; 16 values from 0.05 to 0.2"},
    {"name": "code_phase_margin", "status": "pass", "text": "51 deg (at least 45) at tt code=4 iload=0.0001; 8 values from 51 to 72"},
    {"name": "code_psrr_10k", "status": "pass", "text": "43 dB (at least 40) at tt code=3 iload=0.005; 8 values from 43 to 50"},
    {"name": "code_change_settle_down", "status": "pass",
     "text": "6.1 us (at most 20) at tt code=3 iload=0.0001; 4 values from 3.3 to 6.1"},
], "notes": ["stretch row psrr_1m, missed: 7.2 dB (at least 20) at ff_hot iload=0.005; 2 values from 7.2 to 8.4, 2 outside",
             "run with the configured netlist: snel_pass"]}


def record(value, where="tt", netlist="configured"):
    return {"row": "row", "where": where, "value": value, "unit": "", "netlist": netlist}


def summary(judged, netlist="configured", figure="loop.pm_deg", stretch=False):
    row = {"figure": figure, "min": 45, "unit": "deg", "stretch": stretch}
    return datasheet.row_summary("row", row, [record(60.0, "tt iload=0.0001", netlist)], "", judged)


def test_verdicts_are_signoff_own():
    verdicts = datasheet.row_verdicts({"checks": {"spec": SPEC_CHECK}}, "run")
    assert verdicts["phase_margin"] == {"status": "met", "worst": 58.2, "where": "ff_hot iload=0.0001"}
    assert verdicts["psrr_1m"] == {"status": "missed", "worst": 7.2, "where": "ff_hot iload=0.005"}
    assert set(verdicts) == {"phase_margin", "vout", "psrr_1m", "code_vout", "code_phase_margin", "code_psrr_10k",
                             "code_change_settle_down"}


def test_failed_and_lost_rows_keep_their_status():
    check = {"items": [{"name": "psrr_10k", "status": "fail", "text": "38.1 dB (at least 40) at ss_cold iload=0.005"},
                       {"name": "model_pm", "status": "error", "text": "10 of 10 runs gave no value: at tt"}]}
    verdicts = datasheet.row_verdicts({"checks": {"spec": check}}, "run")
    assert verdicts["psrr_10k"]["status"] == "missed"
    assert verdicts["model_pm"] == {"status": "not measured", "worst": None, "where": ""}


@pytest.mark.parametrize("report", [{}, {"checks": {}}, {"checks": {"spec": {"status": "pass"}}},
                                    {"checks": {"spec": {"items": [{"name": "vout"}]}}},
                                    {"checks": {"spec": {"items": [{"name": "vout", "status": "pass",
                                                                    "text": "fast % (at most 2) at tt"}]}}}])
def test_garbled_report_fails(report):
    with pytest.raises(DatasheetError):
        datasheet.row_verdicts(report, "run")


def test_summary_takes_status_and_worst_from_the_verdict():
    found = summary({"status": "met", "worst": 58.2, "where": "ff_hot iload=0.0001"})
    assert (found["worst"], found["where"], found["status"]) == (58.2, "ff_hot iload=0.0001", "met")
    assert summary({"status": "missed", "worst": 7.2, "where": "tt"}, stretch=True)["status"] == "missed, stretch"


def test_values_without_verdict_fail():
    with pytest.raises(DatasheetError, match="no verdict"):
        summary(None)


@pytest.mark.parametrize("netlist, label", [("configured", "extracted"), ("layout", "extracted"),
                                            ("schematic", "schematic")])
def test_netlist_labels(netlist, label):
    assert summary({"status": "met", "worst": 60.0, "where": "tt"}, netlist=netlist)["netlist"] == label


def test_device_bench_is_labelled_kit_device():
    found = summary({"status": "met", "worst": 1.0, "where": "tt"}, figure="rhigh.thermal_ratio")
    assert found["netlist"] == "kit device"


def test_model_bench_is_labelled_model():
    found = summary({"status": "met", "worst": 2.8, "where": "tt"}, figure="model.pm_error_deg")
    assert found["netlist"] == "model"


def test_row_without_value_needs_a_pending_reason():
    row = {"figure": "model.pm_error_deg", "max": 5, "unit": "deg"}
    assert datasheet.row_summary("model_pm", row, [], "no figure yet")["status"] == "pending"
    with pytest.raises(DatasheetError, match="no entry in signoff/pending"):
        datasheet.row_summary("model_pm", row, [], "")


def test_pending_keys_match_their_rows():
    entries = [("snel:spec:model_pm", "no figure"), ("psrr_1m", "missed"), ("snel:spec:vout/schematic", "drawn"),
               ("loop-model", "not built")]
    assert datasheet.pending_reason(entries, "snel", "model_pm") == "no figure"
    assert datasheet.pending_reason(entries, "snel", "psrr_1m") == "missed"
    assert datasheet.pending_reason(entries, "snel", "vout") == "drawn"
    assert datasheet.pending_reason(entries, "snel", "phase_margin") == ""


def test_where_is_put_into_words():
    assert datasheet.describe_where("ss_cold iload=0.0001 temp=-40.0 vdd=2.2") == "ss_cold, 2.2 V, -40 C, 0.1 mA"
    assert datasheet.describe_where("tt temp=125.0 vdd=2.2 sample 18") == "tt, 2.2 V, 125 C, sample 18"


def test_case_values_are_read_with_their_labels():
    values = datasheet.read_values(CASES / "values.csv")
    assert len(values) == 11
    assert {datasheet.NETLISTS[record["netlist"]] for record in values} == {"extracted", "schematic"}


@pytest.mark.parametrize("text, message", [
    ("", "must begin with the header"),
    ("row,where,value,unit\nvout,tt,0.1,%\n", "must begin with the header"),
    ("row,where,value,unit,netlist\n", "holds no figures"),
    ("row,where,value,unit,netlist\nvout,tt,fast,%,configured\n", "is not a number"),
    ("row,where,value,unit,netlist\nvout,tt,nan,%,configured\n", "is not finite"),
    ("row,where,value,unit,netlist\nvout,tt,0.1,%\n", "expected 5 fields"),
    ("row,where,value,unit,netlist\nvout,tt,0.1,%,drawn\n", "unknown netlist"),
])
def test_garbled_values_fail(tmp_path, text, message):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(tmp_path / "values.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_values(tmp_path / "values.csv")


def test_missing_model_names_make_model(tmp_path):
    with pytest.raises(DatasheetError, match="make model"):
        datasheet.read_model(tmp_path / "model.csv")


@pytest.mark.parametrize("line, message", [
    ("tt,0.0001,pm_deg,63.1,deg,guess", "is none of"),
    ("tt,light,pm_deg,63.1,deg,model", "is not a number"),
    ("tt,0.0001,pm deg,63.1,deg,model", "plain names"),
])
def test_garbled_model_fails(tmp_path, line, message):
    (tmp_path / "model.csv").write_text(",".join(datasheet.MODEL_HEADER) + "\n" + line + "\n")
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_model(tmp_path / "model.csv")


def project(tmp_path, noload=("2.272734e+01", "1.43e+01")):
    """Lay out the runs and files that the generator reads, from the cases and the project's cells."""
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "values.csv", run / "spec" / "values.csv")
    with open(run / "spec" / "values.csv", "a") as handle:
        for code in range(8):
            for vdd in (2.2, 3.6):
                handle.write(f"code_vout,tt code={code} vdd={vdd},{0.05 + 0.15 * (code == 7) * (vdd == 2.2)},%,configured\n")
                folder = run / "spec" / "dc" / f"tt_code_{code}_vdd_{vdd}"
                folder.mkdir(parents=True)
                level = 18 / (20 if code == 4 else 23 - code if code > 4 else 15 - code)
                (folder / "run.log").write_text(f"vout_mid_v = {level + (-1e-3 if vdd == 2.2 else 5e-4)}\n")
            handle.write(f"code_phase_margin,tt code={code} iload=0.0001,{51 + 3 * code},deg,configured\n")
            handle.write(f"code_psrr_10k,tt code={code} iload=0.005,{43 + code},dB,configured\n")
        for code, load, value in ((3, 0.0001, 6.1), (3, 0.005, 4.0), (2, 0.0001, 3.3), (2, 0.005, 3.5)):
            handle.write(f"code_change_settle_down,tt code={code} iload={load},{value},us,configured\n")
    gds = {"build/gds/snel_core.gds": "0123"}
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": {}, "inputs": gds,
                                                 "checks": {"spec": SPEC_CHECK}}))
    for corner, value in zip(("tt", "ff_hot"), noload):
        folder = run / "spec" / "loop" / f"{corner}_iload_0.0001"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(LOOP_LOG.format(value=value))
    core = tmp_path / "core"
    core.mkdir()
    (core / "report.json").write_text(json.dumps({"verdict": "PASS", "not_run": [], "inputs": gds,
                                                  "figures": {"snel_core.area_um2": 23600.953}}))
    (tmp_path / "snel.toml").write_text(CONFIG)
    (tmp_path / "core.toml").write_text('name = "core"\n')
    (tmp_path / "pending").write_text(PENDING)
    (tmp_path / "rules.json").write_text(json.dumps({"drc_rules": {"Mim_c": 0.6}}))
    return ["--config", str(tmp_path / "snel.toml"), "--core-config", str(tmp_path / "core.toml"),
            "--run", str(run), "--core-run", str(core), "--model", str(CASES / "model.csv"),
            "--pending", str(tmp_path / "pending"), "--top", str(ROOT / "cells" / "snel.sp"),
            "--pass-device", str(ROOT / "cells" / "snel_pass.sp"), "--fixture", str(ROOT / "benches" / "fixture.sp"),
            "--kit-rules", str(tmp_path / "rules.json"), "--out", str(tmp_path / "datasheet.md")]


def test_datasheet_from_cases(tmp_path):
    assert datasheet.main(project(tmp_path)) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert "generated by snel/datasheet.py (make datasheet)" in text
    assert "| phase_margin | loop.pm_deg | at least 45 deg | 58.2 deg | ff_hot, 0.1 mA | extracted | met |" in text
    assert "| vout | dc.vout_err_pct | at most 2 % | 0.1441 % | ff_hot, 2.2 V, -40 C | extracted | met |" in text
    assert ("| psrr_1m | supply rejection at 1 MHz | at least 20 dB | 7.2 dB | ff_hot, 5 mA | schematic | missed, stretch |"
            in text)
    assert "| model_pm | model.pm_error_deg | at most 5 deg | pending |  |  | pending |" in text
    assert "- model_pm (pending): no figure yet" in text
    assert "| 2.2 to 3.6 V |" in text and "| 0.1 to 5 mA |" in text and "| -40 to 125 C |" in text
    assert "| 0.6 V through 10 kOhm |" in text
    assert "| snel_core | 23,601 | drawn |" in text
    assert "| output capacitor | 34,532 | estimated |" in text
    assert "It falls to 14.3 deg at ff_hot" in text
    assert "| ff_hot | 14.3 deg | 58.2 deg |" in text
    assert "phase margin, extracted" in text and "phase margin, model" in text
    assert "above the filter's corner (32.8 to 47 kHz over the corners in make model)" in text
    assert "through the crossover (2.47 to 2.76 MHz over the corners in make model)" in text
    assert "| 100 | 20 | 0.900 | 0.8990 to 0.9005 | 0.05 % | 63 deg | 47 dB |" in text
    assert "| 111 | 16 | 1.125 | 1.1240 to 1.1255 | 0.2 % | 72 deg | 50 dB |" in text
    assert "settles within 1 % in at most 6.1 us (tt, 0.1 mA, code 3, code_change_settle_down)" in text
    assert "with the extracted netlist of the core" in text


def test_dc_log_without_output_fails(tmp_path, capsys):
    arguments = project(tmp_path)
    (tmp_path / "run" / "spec" / "dc" / "tt_code_5_vdd_2.2" / "run.log").write_text("vout_err_pct = 0.05\n")
    assert datasheet.main(arguments) == 1
    assert "printed no vout_mid_v" in capsys.readouterr().err


def test_code_table_needs_every_code(tmp_path):
    arguments = project(tmp_path)
    shutil.rmtree(tmp_path / "run" / "spec" / "dc" / "tt_code_5_vdd_2.2")
    shutil.rmtree(tmp_path / "run" / "spec" / "dc" / "tt_code_5_vdd_3.6")
    assert datasheet.main(arguments) == 1


def test_missing_model_stops_the_datasheet(tmp_path, capsys):
    arguments = project(tmp_path)
    arguments[arguments.index("--model") + 1] = str(tmp_path / "model.csv")
    assert datasheet.main(arguments) == 1
    assert "run make model first" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_loop_log_without_noload_margin_fails(tmp_path, capsys):
    arguments = project(tmp_path, noload=("2.272734e+01", "garbled"))
    assert datasheet.main(arguments) == 1
    assert "is not a number" in capsys.readouterr().err


def test_different_layouts_fail(tmp_path, capsys):
    arguments = project(tmp_path)
    report = tmp_path / "core" / "report.json"
    content = json.loads(report.read_text())
    content["inputs"] = {"build/gds/snel_core.gds": "4567"}
    report.write_text(json.dumps(content))
    assert datasheet.main(arguments) == 1
    assert "different versions" in capsys.readouterr().err


def test_results_go_between_the_readme_markers(tmp_path):
    readme = tmp_path / "README.md"
    start, end = datasheet.README_MARKERS["results"]
    codes_start, codes_end = datasheet.README_MARKERS["codes"]
    readme.write_text(f"# SNEL\n\n{codes_start}\nold codes\n{codes_end}\n\n{start}\nold table\n{end}\n\nrest\n")
    datasheet.copy_results(str(readme), "results", "\n## Results\n\nNew text.\n\n| a |\n", "datasheet.md")
    datasheet.copy_results(str(readme), "codes", "\n## Output codes\n\nCodes.\n", "datasheet.md")
    text = readme.read_text()
    assert "old table" not in text and "old codes" not in text
    assert f"{start}\nNew text.\n\n| a |\n{end}" in text
    assert f"{codes_start}\nCodes.\n{codes_end}" in text
    assert text.endswith("rest\n")


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# SNEL\n")
    with pytest.raises(DatasheetError, match="lacks the markers"):
        datasheet.copy_results(str(readme), "results", "\n## Results\n\nNew text.\n", "datasheet.md")


def test_model_range_needs_its_figure():
    records = [{"figure": "ugf_transistor_hz", "value": 2.5e6}]
    assert datasheet.model_range(records, "ugf_transistor_hz", 1e-6, "MHz") == "2.5 to 2.5 MHz over the corners in make model"
    with pytest.raises(DatasheetError, match="no filter_hz"):
        datasheet.model_range(records, "filter_hz", 1e-3, "kHz")
