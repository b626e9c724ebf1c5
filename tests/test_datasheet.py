"""Tests of the datasheet generator."""

import hashlib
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
name = "snel_pass"
layout = "build/gds/snel_pass.gds"
parasitics = "c"
extracted = "EXTRACTED"

[[cell]]
name = "snel_cout"
layout = "build/gds/snel_cout.gds"

[[cell]]
name = "snel_core"
layout = "build/gds/snel_core.gds"
parasitics = "c"

[[cell]]
name = "snel_bias"
layout = ""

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
name = "startup_peak"
figure = "startup.vout_peak_v"
max = 1.32
unit = "V"
at = {vdd = [2.2, 3.6], temp = [-40, 125]}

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

[[spec]]
name = "limit_current"
figure = "limit.current_ma"
min = 7.5
unit = "mA"
at = {temp = [-40, 125], code = [0, 3]}

[[spec]]
name = "short_current"
figure = "short.current_ma"
max = 20
unit = "mA"
at = {vdd = [2.2, 3.6], iload = 1e-4}

[[spec]]
name = "short_settle"
figure = "short.settle_us"
max = 10
unit = "us"
at = {vdd = [2.2, 3.6], iload = 1e-4}

[[spec]]
name = "release_overshoot"
figure = "release.overshoot_mv"
max = 200
unit = "mV"
at = {iload = [1e-4, 5e-3]}

[[spec]]
name = "release_settle"
figure = "release.settle_us"
max = 50
unit = "us"
at = {iload = [1e-4, 5e-3]}
"""

# current limit records: (row, where, value, unit)
LIMIT_RECORDS = [
    ("limit_current", "tt code=0 temp=-40.0", 9.8, "mA"), ("limit_current", "ff_hot code=3 temp=125.0", 10.6, "mA"),
    ("limit_current", "tt code=3 temp=125.0", 9.2, "mA"), ("limit_current", "ff_hot code=0 temp=-40.0", 10.4, "mA"),
    ("short_current", "tt iload=0.0001 vdd=2.2", 12.1, "mA"), ("short_current", "ff_hot iload=0.0001 vdd=3.6", 14.4, "mA"),
    ("short_settle", "tt iload=0.0001 vdd=2.2", 0.46, "us"), ("short_settle", "ff_hot iload=0.0001 vdd=3.6", 0.56, "us"),
    ("release_overshoot", "tt iload=0.0001", 0.2, "mV"), ("release_overshoot", "ff_hot iload=0.0001", 48.0, "mV"),
    ("release_settle", "tt iload=0.005", 1.15, "us"), ("release_settle", "ff_hot iload=0.0001", 0.95, "us"),
]
RELEASE_LOGS = {"tt_iload_0.0001": (0.18, 0.43), "ff_hot_iload_0.0001": (0.91, 0.31)}

PENDING = """# open items
snel:spec:model_pm          no figure yet
psrr_1m                     stretch row missed
snel:spec:startup_peak      no figure yet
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
    {"name": "limit_current", "status": "pass", "text": "9.2 mA (at least 7.5) at tt code=3 temp=125.0; 4 values from 9.2 to 10.6"},
    {"name": "short_current", "status": "pass", "text": "14.4 mA (at most 20) at ff_hot iload=0.0001 vdd=3.6; 2 values from 12.1 to 14.4"},
    {"name": "short_settle", "status": "pass", "text": "0.56 us (at most 10) at ff_hot iload=0.0001 vdd=3.6; 2 values from 0.46 to 0.56"},
    {"name": "release_overshoot", "status": "pass", "text": "48 mV (at most 200) at ff_hot iload=0.0001; 2 values from 0.2 to 48"},
    {"name": "release_settle", "status": "pass", "text": "1.15 us (at most 50) at tt iload=0.005; 2 values from 0.95 to 1.15"},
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
                             "code_change_settle_down", "limit_current", "short_current", "short_settle",
                             "release_overshoot", "release_settle"}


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
    ("tt,0,0.0001,pm_deg,63.1,deg,guess", "is none of"),
    ("tt,0,light,pm_deg,63.1,deg,model", "is not a number"),
    ("tt,0,0.0001,pm deg,63.1,deg,model", "plain names"),
    ("tt,9,0.0001,pm_deg,63.1,deg,model", "no code"),
])
def test_garbled_model_fails(tmp_path, line, message):
    (tmp_path / "model.csv").write_text(",".join(datasheet.MODEL_HEADER) + "\n" + line + "\n")
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_model(tmp_path / "model.csv")


LAYOUTS = {"snel_pass": "0123", "snel_cout": "4567", "snel_core": "89ab"}
BLOCKS = {"core": ("snel_core", 31238.5815, "PARTIAL", ["lock", "pex", "lef", "spec"]),
          "pass": ("snel_pass", 4958.012, "PASS", []),
          "cout": ("snel_cout", 36311.29, "PASS", [])}


def write_report(folder, content):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(content))


def edit_report(folder, change):
    content = json.loads((folder / "report.json").read_text())
    change(content)
    (folder / "report.json").write_text(json.dumps(content))


def block_row(cell):
    return (f'[[spec]]\nname = "{cell}_row"\nfigure = "bench.{cell}_v"\nmax = 1.0\nunit = "V"\n'
            f'about = "a figure of {cell} alone"\n')


def write_block_values(folder, cell):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                f"{cell}_row,tt,0.85,V,layout\n{cell}_row,ss_cold,0.96,V,layout\n")


def block_check(cell):
    return {"status": "pass", "items": [{"name": f"{cell}_row", "status": "pass",
                                         "text": "0.96 V (at most 1) at ss_cold; 2 values from 0.85 to 0.96"},
                                        {"name": "corners", "status": "pass", "text": "tt, ss_cold, ff_hot"}]}


def project(tmp_path, noload=("2.272734e+01", "1.43e+01")):
    """Lay out the runs and files that the generator reads, from the cases and the project's cells."""
    runs = tmp_path / "runs"
    run = runs / "snel"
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

            # the code runs' curves dip lower than any at the default code, and must be left out
            for corner, shift in (("tt", 0.0), ("ff_hot", -2.5)):
                folder = run / "spec" / "psrr" / f"{corner}_code_{code}_iload_0.005"
                folder.mkdir(parents=True)
                (folder / "run.log").write_text(f"psrr_10k_db = {43 + code}\npsrr_1m_db = {38 - 0.5 * code + shift}\n")
                (folder / "psrr.txt").write_text(" frequency rejection\n 2e5 10.0\n")
        for code, load, value in ((3, 0.0001, 6.1), (3, 0.005, 4.0), (2, 0.0001, 3.3), (2, 0.005, 3.5)):
            handle.write(f"code_change_settle_down,tt code={code} iload={load},{value},us,configured\n")
        for row, where, value, unit in LIMIT_RECORDS:
            handle.write(f"{row},{where},{value},{unit},configured\n")
    for name, (overshoot, settle) in RELEASE_LOGS.items():
        folder = run / "spec" / "release" / name
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"overshoot_mv = 1\nfast_overshoot_mv = {overshoot}\nfast_settle_us = {settle}\n")
    for corner, load, shift in (("tt", 0.005, 0.0), ("tt", 0.0001, 1.0), ("ff_hot", 0.005, 2.0)):
        folder = run / "spec" / "psrr" / f"{corner}_iload_{load}"
        folder.mkdir(parents=True)
        lines = (CASES / "psrr.txt").read_text().splitlines()
        curve = [lines[0]] + [f"{line.split()[0]} {float(line.split()[1]) + shift}" for line in lines[1:]]
        (folder / "psrr.txt").write_text("\n".join(curve) + "\n")
    gds = {f"build/gds/{cell}.gds": digest for cell, digest in LAYOUTS.items()}
    write_report(run, {"verdict": "OPEN", "figures": {}, "inputs": gds, "checks": {"spec": SPEC_CHECK}})
    for corner, value in zip(("tt", "ff_hot"), noload):
        folder = run / "spec" / "loop" / f"{corner}_iload_0.0001"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(LOOP_LOG.format(value=value))

    # one configuration and run for each drawn block, and for the macro with its LEF
    for name, (cell, area, verdict, not_run) in BLOCKS.items():
        (tmp_path / f"{name}.toml").write_text(f'[library]\ncells = ["{cell}"]\nlayout = "build/gds/{{cell}}.gds"\n'
                                               + block_row(cell))
        write_block_values(runs / name, cell)
        write_report(runs / name, {"verdict": verdict, "not_run": not_run, "figures": {f"{cell}.area_um2": area},
                                   "inputs": {f"build/gds/{cell}.gds": LAYOUTS[cell], f"cells/{cell}.sp": "cdef"},
                                   "checks": {"spec": block_check(cell)}})
    lef = tmp_path / "snel.lef"
    shutil.copy(CASES / "snel.lef", lef)
    (tmp_path / "macro.toml").write_text('[library]\ncells = ["snel"]\nlayout = "build/gds/{cell}.gds"\n'
                                         f'lef = ["{lef}"]\n' + block_row("snel"))
    write_block_values(runs / "macro", "snel")
    write_report(runs / "macro", {"verdict": "PASS", "not_run": [], "figures": {"snel.area_um2": 73080.0},
                                  "inputs": {"build/gds/snel.gds": "fedc",
                                             str(lef): hashlib.sha256(lef.read_bytes()).hexdigest()},
                                  "checks": {"spec": block_check("snel")}})

    (tmp_path / "snel.toml").write_text(CONFIG.replace("EXTRACTED", str(CASES / "snel_pass_merged.spice")))
    (tmp_path / "pending").write_text(PENDING)
    return ["--config", str(tmp_path / "snel.toml"),
            "--blocks", *(str(tmp_path / f"{name}.toml") for name in BLOCKS),
            "--macro-config", str(tmp_path / "macro.toml"), "--runs", str(runs), "--lef", str(lef),
            "--model", str(CASES / "model.csv"), "--pending", str(tmp_path / "pending"),
            "--top", str(ROOT / "cells" / "snel.sp"), "--fixture", str(ROOT / "benches" / "fixture.sp"),
            "--startup", str(ROOT / "benches" / "startup.sp"),
            "--out", str(tmp_path / "datasheet.md")]


def test_ramp_paragraph_needs_the_peak_row():
    with pytest.raises(DatasheetError, match="no startup_peak row"):
        datasheet.ramp_paragraph(10e-6, {"startup_time": {"max": 100}})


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
    assert "| input ramp, vin from 0 V | 10 us or slower |" in text
    assert "ramp vin from 0 V in 10 us" in text and "far above 1.32 V before the loop runs" in text
    assert "It falls to 14.3 deg at ff_hot" in text
    assert "| ff_hot | 14.3 deg | 58.2 deg |" in text
    assert "phase margin, extracted" in text and "phase margin, model" in text
    assert "above the filter's corner (32.8 to 47 kHz over the corners in make model)" in text
    assert "through the crossover (2.47 to 2.76 MHz over the corners in make model)" in text
    assert "settles within 1 % in at most 6.1 us (tt, 0.1 mA, code 3, code_change_settle_down)" in text
    assert "Every figure of this table is from `signoff run" in text and "`, with the extracted netlist." in text


def test_drawn_cells_are_named_from_the_configuration(tmp_path):
    assert datasheet.main(project(tmp_path)) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert ("An extracted figure simulates snel_pass, snel_cout and snel_core from the extractions of their drawn "
            "layouts, with their wiring capacitance.") in text
    assert (f"The netlist of snel_pass is {CASES / 'snel_pass_merged.spice'}, in which its 250 extracted fingers are "
            "merged into 1 device and every extracted capacitance is kept.") in text
    assert "hand-written" not in text and "snel_bias" not in text


def test_ports_carry_their_lef_layers(tmp_path):
    assert datasheet.main(project(tmp_path)) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert "| Port | Direction | Layer | Description |" in text
    assert "| vin | supply | Metal4 | input supply, which also feeds the pass device |" in text
    assert "| vout | output | Metal4 and Metal5 |" in text
    assert "| vsel2 | input | Metal2 |" in text
    assert f"`signoff run {tmp_path / 'macro.toml'}` checked" in text


def test_areas_come_from_each_run(tmp_path):
    assert datasheet.main(project(tmp_path)) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert f"| snel_core | 31,239 | `signoff run {tmp_path / 'core.toml'}` | PARTIAL, with pex, lef and spec not run |" in text
    assert f"| snel_pass | 4,958 | `signoff run {tmp_path / 'pass.toml'}` | PASS |" in text
    assert f"| snel_cout | 36,311 | `signoff run {tmp_path / 'cout.toml'}` | PASS |" in text
    assert f"| snel | 73,080 | `signoff run {tmp_path / 'macro.toml'}` | PASS |" in text
    assert "The last row is the whole macro, snel, whose LEF" in text and "gives its size as 290 by 252 um" in text
    assert "add up to 72,508 um2, 99.2 % of the macro's" in text
    assert "![Drawn SNEL macro](plots/macro_layout.png)" in text
    assert "estimated" not in text


def test_code_table_has_the_rejection_at_1mhz(tmp_path):
    assert datasheet.main(project(tmp_path)) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert "| PSRR at 10 kHz | PSRR at 1 MHz |" in text
    assert "| 100 | 20 | 0.900 | 0.8990 to 0.9005 | 0.05 % | 63 deg | 47 dB | 33.5 dB |" in text
    assert "| 111 | 16 | 1.125 | 1.1240 to 1.1255 | 0.2 % | 72 deg | 50 dB | 32 dB |" in text


def test_least_rejection_in_the_band(tmp_path):
    assert datasheet.main(project(tmp_path)) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert ("Between 10 kHz and 1 MHz the rejection is least at 200 kHz in the run at tt, 5 mA, where it is 39.2 dB."
            in text)
    assert f"every psrr run of `signoff run {tmp_path / 'snel.toml'}` at the default code, with the schematic netlist" in text


def test_limit_section_gives_each_range(tmp_path):
    assert datasheet.main(project(tmp_path)) == 0
    text = (tmp_path / "datasheet.md").read_text()
    section = text[text.index("## Current limit"):]
    assert "| current limit (vout 2 % under its code) | 9.2 to 10.6 mA | least at tt, 125 C, code 3 |" in section
    assert "| current into a short of vout | 12.1 to 14.4 mA | most at ff_hot, 3.6 V, 0.1 mA |" in section
    assert "| rise above the code after a release with 1 us edges | at most 48 mV |" in section
    assert "| settling to 2 % of the code after that release | at most 1.15 us |" in section
    assert "| rise above the code after a release in 1 ns | at most 0.91 mV | printed, no row |" in section
    assert "| settling to 2 % of the code after that release | at most 0.43 us | printed, no row |" in section
    assert "![Short and release at tt](plots/short_release_tt.png)" in section


def test_release_log_without_fast_figures_fails(tmp_path, capsys):
    arguments = project(tmp_path)
    (tmp_path / "runs" / "snel" / "spec" / "release" / "tt_iload_0.0001" / "post.log").write_text("overshoot_mv = 1\n")
    assert datasheet.main(arguments) == 1
    assert "the release bench printed no fast_overshoot_mv" in capsys.readouterr().err


def test_band_edges_count():
    points = [(1e3, 10.0), (9.9999999999e3, 30.0), (1e5, 40.0), (1.0000000001e6, 35.0), (1.1e6, 5.0)]
    inside = [frequency for frequency, _ in points if datasheet.in_band(frequency, 1e4, 1e6)]
    assert inside == [9.9999999999e3, 1e5, 1.0000000001e6]


def test_dc_log_without_output_fails(tmp_path, capsys):
    arguments = project(tmp_path)
    (tmp_path / "runs" / "snel" / "spec" / "dc" / "tt_code_5_vdd_2.2" / "run.log").write_text("vout_err_pct = 0.05\n")
    assert datasheet.main(arguments) == 1
    assert "printed no vout_mid_v" in capsys.readouterr().err


def test_dc_log_with_an_offset_fails(tmp_path, capsys):
    arguments = project(tmp_path)
    (tmp_path / "runs" / "snel" / "spec" / "dc" / "tt_code_3_vdd_2.2" / "run.log").write_text("vout_mid_v = -1.3e-3\n")
    assert datasheet.main(arguments) == 1
    assert "more than 10% from the level of code 011" in capsys.readouterr().err


def test_psrr_log_without_1mhz_fails(tmp_path, capsys):
    arguments = project(tmp_path)
    (tmp_path / "runs" / "snel" / "spec" / "psrr" / "ff_hot_code_6_iload_0.005" / "run.log").write_text(
        "psrr_10k_db = 49\n")
    assert datasheet.main(arguments) == 1
    assert "printed no psrr_1m_db" in capsys.readouterr().err


def test_code_table_needs_every_code(tmp_path):
    arguments = project(tmp_path)
    shutil.rmtree(tmp_path / "runs" / "snel" / "spec" / "dc" / "tt_code_5_vdd_2.2")
    shutil.rmtree(tmp_path / "runs" / "snel" / "spec" / "dc" / "tt_code_5_vdd_3.6")
    assert datasheet.main(arguments) == 1


def test_missing_psrr_curves_fail(tmp_path, capsys):
    arguments = project(tmp_path)
    for folder in ("tt_iload_0.005", "tt_iload_0.0001", "ff_hot_iload_0.005"):
        (tmp_path / "runs" / "snel" / "spec" / "psrr" / folder / "psrr.txt").unlink()
    assert datasheet.main(arguments) == 1
    assert "no psrr curve (psrr.txt) of a run at the default code" in capsys.readouterr().err


@pytest.mark.parametrize("curve, message", [
    ("1e5 41.0\n", "must begin with the header"),
    (" frequency rejection\n 1e5 41.0 0\n", "expected a frequency and a rejection"),
    (" frequency rejection\n 1e5 nan\n", "is not finite"),
    (" frequency rejection\n 1e3 41.0\n 2e7 20.0\n", "has no point from 10 kHz to 1 MHz"),
])
def test_garbled_psrr_curve_fails(tmp_path, capsys, curve, message):
    arguments = project(tmp_path)
    (tmp_path / "runs" / "snel" / "spec" / "psrr" / "ff_hot_iload_0.005" / "psrr.txt").write_text(curve)
    assert datasheet.main(arguments) == 1
    assert message in capsys.readouterr().err


def test_unreadable_psrr_curve_fails(tmp_path, capsys):
    arguments = project(tmp_path)
    curve = tmp_path / "runs" / "snel" / "spec" / "psrr" / "tt_iload_0.005" / "psrr.txt"
    curve.unlink()
    curve.mkdir()
    assert datasheet.main(arguments) == 1
    assert "cannot read the psrr curve" in capsys.readouterr().err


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
    edit_report(tmp_path / "runs" / "core", lambda content: content["inputs"].update({"build/gds/snel_core.gds": "4567"}))
    assert datasheet.main(arguments) == 1
    assert "read different versions of build/gds/snel_core.gds" in capsys.readouterr().err


def test_run_before_a_drawn_block_fails(tmp_path, capsys):
    arguments = project(tmp_path)
    edit_report(tmp_path / "runs" / "snel", lambda content: content["inputs"].pop("build/gds/snel_cout.gds"))
    assert datasheet.main(arguments) == 1
    assert "read no build/gds/snel_cout.gds" in capsys.readouterr().err


def test_block_without_its_run_fails(tmp_path, capsys):
    arguments = project(tmp_path)
    (tmp_path / "runs" / "pass" / "report.json").unlink()
    assert datasheet.main(arguments) == 1
    assert f"run `signoff run {tmp_path / 'pass.toml'}` first" in capsys.readouterr().err


def test_block_without_area_fails(tmp_path, capsys):
    arguments = project(tmp_path)
    edit_report(tmp_path / "runs" / "cout", lambda content: content.update({"figures": {}}))
    assert datasheet.main(arguments) == 1
    assert "has no figure snel_cout.area_um2" in capsys.readouterr().err


def test_drawn_cell_without_a_block_configuration_fails(tmp_path, capsys):
    arguments = project(tmp_path)
    del arguments[arguments.index("--blocks") + 2]
    assert datasheet.main(arguments) == 1
    assert "draws snel_pass" in capsys.readouterr().err


def test_missing_lef_fails(tmp_path, capsys):
    arguments = project(tmp_path)
    (tmp_path / "snel.lef").unlink()
    assert datasheet.main(arguments) == 1
    assert "snel.lef is missing: run make macro first" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    ("  END vsel2\n", "  END vsel2\n  PIN vbias\n    PORT\n      LAYER Metal3 ;\n    END\n  END vbias\n",
     "the PIN vbias of snel is no port"),
    ("      LAYER Metal2 ;\n        RECT 0.000 97.000", "        RECT 0.000 97.000", "the PIN vsel2 of snel names no LAYER"),
    ("MACRO snel\n", "MACRO snel_top\n", "no MACRO snel"),
    ("  SIZE 290.000 BY 252.000 ;\n", "", "has no SIZE"),
])
def test_lef_pins_must_be_the_ports(tmp_path, capsys, old, new, message):
    arguments = project(tmp_path)
    lef = tmp_path / "snel.lef"
    text = lef.read_text()
    assert old in text
    lef.write_text(text.replace(old, new))
    assert datasheet.main(arguments) == 1
    assert message in capsys.readouterr().err


def test_port_without_a_pin_fails(tmp_path, capsys):
    arguments = project(tmp_path)
    lef = tmp_path / "snel.lef"
    text = lef.read_text()
    start, end = text.index("  PIN vsel2\n"), text.index("  END vsel2\n") + len("  END vsel2\n")
    lef.write_text(text[:start] + text[end:])
    assert datasheet.main(arguments) == 1
    assert "the port vsel2 of snel has no PIN" in capsys.readouterr().err


def test_lef_that_the_macro_run_did_not_check_fails(tmp_path, capsys):
    arguments = project(tmp_path)
    lef = tmp_path / "snel.lef"
    lef.write_text(lef.read_text().replace("RECT 0.000 97.000", "RECT 0.000 96.000"))
    assert datasheet.main(arguments) == 1
    assert "differs from the LEF that" in capsys.readouterr().err


def test_macro_run_without_the_lef_fails(tmp_path, capsys):
    arguments = project(tmp_path)
    edit_report(tmp_path / "runs" / "macro", lambda content: content["inputs"].pop(str(tmp_path / "snel.lef")))
    assert datasheet.main(arguments) == 1
    assert "checked no LEF at" in capsys.readouterr().err


def test_lef_pins_of_the_case():
    pins, size = datasheet.lef_pins(CASES / "snel.lef", "snel")
    assert size == (290.0, 252.0)
    assert pins["vout"] == ["Metal4", "Metal5"] and pins["vsel0"] == ["Metal2"]
    assert sorted(pins) == sorted(datasheet.PORTS)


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


def test_block_rows_come_from_their_own_runs(tmp_path):
    arguments = project(tmp_path)
    assert datasheet.main(arguments) == 0
    text = (tmp_path / "datasheet.md").read_text()
    section = text.split("## Drawn blocks")[1].split("\n## ")[0]
    for cell, config in (("snel_pass", "pass"), ("snel_cout", "cout"), ("snel", "macro")):
        line = next(line for line in section.splitlines() if line.startswith(f"| {cell}_row "))
        assert "0.96 V" in line and "ss_cold" in line and f"{config}.toml" in line and "met" in line
