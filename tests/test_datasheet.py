import json
import os
import shutil
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
import pytest

from varsel import datasheet, measure
from varsel.datasheet import DatasheetError, Point

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
LIMITS = CASES / "datasheet.limits.toml"
CORE_LIMITS = CASES / "datasheet_core.limits.toml"
CONFIGURATIONS = {"varsel": LIMITS, "varsel_core": CORE_LIMITS}
CORNERS = ("tt", "ss_hot", "ff_cold")
RUN_TIME = datetime(2026, 12, 24, 0, 3, tzinfo=timezone.utc).timestamp()
STAGES_TIME = datetime(2026, 12, 23, 23, 53, tzinfo=timezone.utc).timestamp()


def build_tree(build, values=None, report=None):
    """A build folder as signoff run and make stages leave it, from the case files."""
    run = build / "signoff" / "varsel"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(values or (CASES / "datasheet_values.csv").read_text())
    (run / "report.json").write_text(report or (CASES / "datasheet_report.json").read_text())
    for bench in ("arm", "sp", "nf"):
        for corner in CORNERS:
            (run / "spec" / bench / corner).mkdir(parents=True)
            shutil.copy(CASES / f"datasheet_{bench}.log", run / "spec" / bench / corner / "post.log")
    for corner in CORNERS:
        (run / "spec" / "model" / corner).mkdir(parents=True)
        shutil.copy(CASES / "datasheet_model.log", run / "spec" / "model" / corner / "command.log")
        shutil.copy(CASES / "datasheet_model_card.sp", run / "spec" / "model" / corner / "model_card.sp")
        for mode in ("hg", "lg"):
            shutil.copy(CASES / "touchstone_sp.txt", run / "spec" / "sp" / corner / f"sp_{mode}.txt")
    bias = (CASES / "datasheet_bias.log").read_text()
    for folder, text in (("tt", bias),
                         ("tt_sample_1", bias.replace("hg_power_mw = 21.4964", "hg_power_mw = 20.6328")),
                         ("tt_sample_2", bias.replace("hg_power_mw = 21.4964", "hg_power_mw = 22.6834"))):
        (run / "spec" / "bias" / folder).mkdir(parents=True)
        (run / "spec" / "bias" / folder / "post.log").write_text(text)
    os.utime(run / "report.json", (RUN_TIME, RUN_TIME))

    core = build / "signoff" / "varsel_core"
    (core / "spec").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_core_values.csv", core / "spec" / "values.csv")
    shutil.copy(CASES / "datasheet_core_report.json", core / "report.json")

    stages = (CASES / "datasheet_stages.log").read_text()
    for corner in CORNERS:
        path = build / f"stages_{corner}.log"
        path.write_text(stages.replace("bias tt:", f"bias {corner}:"))
        os.utime(path, (STAGES_TIME, STAGES_TIME))
    return run


def rows_by_name():
    _, rows = datasheet.read_limits(LIMITS)
    return {row.name: row for row in rows}


def case_run(tmp_path, values=None, report=None):
    run = build_tree(tmp_path / "build", values, report)
    return datasheet.load_run(run, LIMITS)


def summaries(run):
    return {result.row.name: datasheet.summary(result) for result in run.results}


# WORST AND SPREAD

def test_worst_is_nearest_a_limit_in_either_order():
    rows = rows_by_name()
    gain = [Point("tt", 0, 20.69, "schematic"), Point("ss_hot", 0, 19.08, "schematic"),
            Point("ff_cold", 0, 20.42, "schematic")]
    noise = [Point("tt", 0, 4.49, "schematic"), Point("ss_hot", 0, 6.23, "schematic")]
    step_high = [Point("ss_hot", 0, 10.09, "schematic"), Point("ff_cold", 0, 13.26, "schematic")]
    step_low = [Point("ss_hot", 0, 8.38, "schematic"), Point("ff_cold", 0, 13.53, "schematic")]
    for points in (gain, gain[::-1]):
        assert datasheet.worst(rows["hg_gain"], points).corner == "ss_hot"
    for points in (noise, noise[::-1]):
        assert datasheet.worst(rows["hg_nf"], points).corner == "ss_hot"
    for points in (step_high, step_high[::-1]):
        assert datasheet.worst(rows["gain_step"], points).corner == "ff_cold"
    for points in (step_low, step_low[::-1]):
        assert datasheet.worst(rows["gain_step"], points).corner == "ss_hot"


def test_spread_names_the_least_and_greatest_sample_in_either_order():
    samples = {1: {"hg_stage1_ma": 4.58}, 2: {"hg_stage1_ma": 5.69}, 3: {"hg_stage1_ma": 5.13}}
    assert datasheet.spread("hg_stage1_ma", samples) == ((4.58, 1), (5.69, 2))
    reverse = dict(reversed(list(samples.items())))
    assert datasheet.spread("hg_stage1_ma", reverse) == ((4.58, 1), (5.69, 2))
    with pytest.raises(DatasheetError, match="missing in 1 of 4"):
        datasheet.spread("hg_stage1_ma", {**samples, 4: {"hg_stage2_ma": 3.04}})


# ROWS OF THE CASE RUN

def test_summary_of_the_case_run(tmp_path):
    rows = summaries(case_run(tmp_path))
    assert rows["hg_gain"] == {
        "name": "hg_gain", "about": "High-gain S21 at 60 GHz", "limit": "at least 12 dB",
        "typical": "20.69 dB", "worst": "19.08 dB", "where": "ss_hot", "status": "met",
        "netlist": "core extracted, rest schematic"}
    assert (rows["hg_nf"]["worst"], rows["hg_nf"]["where"]) == ("6.23 dB", "ss_hot")
    assert (rows["gain_step"]["limit"], rows["gain_step"]["worst"], rows["gain_step"]["where"]) == \
        ("8 to 14 dB", "13.26 dB", "ff_cold")
    assert (rows["hg_delta"]["worst"], rows["hg_delta"]["where"], rows["hg_delta"]["limit"]) == \
        ("0.9535", "tt", "at most 1")
    assert (rows["hg_nf_mismatch"]["typical"], rows["hg_nf_mismatch"]["worst"],
            rows["hg_nf_mismatch"]["where"]) == ("4.35 to 4.68 dB", "6.47 dB", "ss_hot, sample 2")
    assert (rows["hg_power_mismatch"]["where"], rows["hg_power_mismatch"]["status"]) == ("tt, sample 2", "met")
    assert rows["hg_nf_typical"]["status"] == "met (stretch)"


def test_model_rows_absent_are_not_measured(tmp_path):
    rows = summaries(case_run(tmp_path))
    assert rows["model_hg_gain"] == {
        "name": "model_hg_gain", "about": "Verilog-A model against transistors, high-gain S21 at 60 GHz",
        "limit": "at most 1 dB", "typical": "not measured", "worst": "not measured", "where": "n/a",
        "status": "not measured, pending: the Verilog-A model and its model bench are not built",
        "netlist": "model"}
    assert rows["lg_p1db"]["status"] == "not measured (stretch)"
    assert rows["lg_p1db"]["netlist"] == "model"


def test_model_rows_present_are_judged_and_marked_model(tmp_path):
    values = (CASES / "datasheet_values.csv").read_text()
    values += "".join(f"model_hg_gain,{corner},{error},dB,schematic\n"
                      for corner, error in zip(CORNERS, (0.31, 1.24, 0.52)))
    values += "".join(f"lg_p1db,{corner},{p1db},dBm,schematic\n"
                      for corner, p1db in zip(CORNERS, (-10.5, -11.2, -9.8)))
    rows = summaries(case_run(tmp_path, values=values))
    assert (rows["model_hg_gain"]["worst"], rows["model_hg_gain"]["where"]) == ("1.24 dB", "ss_hot")
    assert rows["model_hg_gain"]["status"].startswith("missed, pending")
    assert rows["model_hg_gain"]["netlist"] == "model"
    assert (rows["lg_p1db"]["worst"], rows["lg_p1db"]["status"]) == ("-11.20 dBm", "met (stretch)")


def test_status_of_a_missed_and_an_incomplete_row(tmp_path):
    values = (CASES / "datasheet_values.csv").read_text()
    values = values.replace("hg_gain,ss_hot,19.0783", "hg_gain,ss_hot,11.9")
    values = values.replace("hg_nf,ff_cold,3.2856,dB,schematic\n", "")
    rows = summaries(case_run(tmp_path, values=values))
    assert (rows["hg_gain"]["status"], rows["hg_gain"]["worst"]) == ("missed", "11.90 dB")
    assert rows["hg_nf"]["status"] == "incomplete, 2 of 3 values"


def test_corner_cells(tmp_path):
    run = case_run(tmp_path)
    results = {result.row.name: result for result in run.results}
    cells = {name: [datasheet.corner_text(results[name], corner) for corner in CORNERS]
             for name in ("hg_gain", "hg_power", "hg_power_mismatch", "hg_nf_mismatch", "model_hg_gain")}
    assert cells["hg_gain"] == ["20.69", "19.08", "20.42"]
    assert cells["hg_power"] == ["21.50", "n/a", "n/a"]
    assert cells["hg_power_mismatch"] == ["22.68 (sample 2)", "n/a", "n/a"]
    assert cells["hg_nf_mismatch"] == ["4.68 (sample 2)", "6.47 (sample 2)", "3.42 (sample 1)"]
    assert cells["model_hg_gain"] == ["not measured"] * 3


def test_core_rows_are_extracted(tmp_path):
    build_tree(tmp_path / "build")
    run = datasheet.load_run(tmp_path / "build" / "signoff" / "varsel_core", CORE_LIMITS)
    (result,) = run.results
    assert datasheet.summary(result)["netlist"] == "extracted (varsel_trsw)"
    assert "with the drawn leaves extracted (varsel_trsw)." in datasheet.run_line(run, datasheet.rst_literal)


# BROKEN INPUTS

@pytest.mark.parametrize("line, message", [
    ("hg_gain,tt,20.6855,dB\n", "4 fields"),
    ("hg_gain,tt,twenty,dB,schematic\n", "not a number"),
    ("hg_gain,tt,nan,dB,schematic\n", "not finite"),
    ("hg_gain,tt,dB,20.6855,schematic\n", "not a number"),
    ("hg_gain,tt,20.6855,mW,schematic\n", "unit 'mW'"),
    ("hg_gain,ss_cold,20.6855,dB,schematic\n", "not a corner of row hg_gain"),
    ("hg_power,ss_hot,21.4964,mW,schematic\n", "not a corner of row hg_power"),
    ("hg_gain,tt sample 1,20.6855,dB,schematic\n", "does not fit"),
    ("hg_nf_mismatch,tt sample 3,4.1,dB,schematic\n", "does not fit"),
    ("hg_gain,tt,20.6855,dB,rc\n", "netlist 'rc'"),
    ("lg_gain,tt,8.5857,dB,schematic\n", "not in the limits"),
])
def test_a_garbled_values_line_fails(tmp_path, line, message):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines(keepends=True)
    values = "".join(lines[:1] + [line] + [text for text in lines[1:] if not text.startswith("hg_gain,tt,")])
    with pytest.raises(DatasheetError, match=message):
        case_run(tmp_path, values=values)


def test_a_repeated_value_or_a_wrong_header_fails(tmp_path):
    values = (CASES / "datasheet_values.csv").read_text()
    with pytest.raises(DatasheetError, match="a second value"):
        case_run(tmp_path / "repeated", values=values + "hg_gain,tt,20.6855,dB,schematic\n")
    with pytest.raises(DatasheetError, match="header"):
        case_run(tmp_path / "header", values=values.replace("row,where,value", "row,value,where"))


def test_a_report_without_its_spec_section_fails(tmp_path):
    report = json.loads((CASES / "datasheet_report.json").read_text())
    del report["checks"]["spec"]
    with pytest.raises(DatasheetError, match="no spec section"):
        case_run(tmp_path, report=json.dumps(report))


def test_a_report_without_a_row_fails(tmp_path):
    report = json.loads((CASES / "datasheet_report.json").read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "hg_nf"]
    with pytest.raises(DatasheetError, match="no spec item for row hg_nf"):
        case_run(tmp_path, report=json.dumps(report))


def test_a_missing_or_truncated_report_fails(tmp_path):
    run = build_tree(tmp_path / "build")
    (run / "report.json").write_text((CASES / "datasheet_report.json").read_text()[:200])
    with pytest.raises(DatasheetError, match="not JSON"):
        datasheet.load_run(run, LIMITS)
    (run / "report.json").unlink()
    with pytest.raises(DatasheetError, match="no report"):
        datasheet.load_run(run, LIMITS)


def test_figures_skip_notes_and_refuse_a_garbled_line():
    text = (CASES / "datasheet_nf.log").read_text()
    figures = datasheet.read_figures(text, "nf")
    assert figures["hg_nf_db"] == 4.4871
    assert figures["lg_nf_db"] == 5.9580
    assert "hg noise 1" not in " ".join(figures)
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_figures(text.replace("lg_nf_db = 5.9580", "lg_nf_db = 5.9580 dB"), "nf")


def test_stages_log_gives_figures_and_schematic_cells():
    text = (CASES / "datasheet_stages.log").read_text()
    figures, schematic = datasheet.read_stages(text, "tt", "stages_tt.log")
    assert (figures["hg_stage1_ma"], figures["hg_stage2_ma"], figures["lg_stage2_ma"]) == (5.1252, 3.0419, 2.6335)
    assert schematic == ("varsel_coil", "varsel_lna2", "varsel_gainmode")
    with pytest.raises(DatasheetError, match="no figure line"):
        datasheet.read_stages(text, "ss_hot", "stages_ss_hot.log")
    with pytest.raises(DatasheetError, match="which cells"):
        datasheet.read_stages(text.replace("Schematic of", "Layout of"), "tt", "stages_tt.log")


def test_a_figure_missing_at_one_corner_fails():
    figures = {"tt": {"tx_settle_ns": 2.0569}, "ss_hot": {}}
    with pytest.raises(DatasheetError, match="tx_settle_ns is missing at ss_hot"):
        datasheet.figure_rows([("tx_settle_ns", "settling")], ("tt", "ss_hot"), figures,
                              datasheet.rst_literal, datasheet.rst_escape)


def test_a_missing_stages_log_or_bench_output_fails(tmp_path):
    build = tmp_path / "build"
    run = build_tree(build)
    (run / "spec" / "arm" / "ff_cold" / "post.log").unlink()
    with pytest.raises(DatasheetError, match="no bench output"):
        datasheet.write_tables(build, tmp_path / "out", CONFIGURATIONS)
    shutil.copy(CASES / "datasheet_arm.log", run / "spec" / "arm" / "ff_cold" / "post.log")
    (build / "stages_ss_hot.log").unlink()
    with pytest.raises(DatasheetError, match="no stages log"):
        datasheet.write_tables(build, tmp_path / "out", CONFIGURATIONS)


# OUTPUT

def test_write_tables_of_the_case_run(tmp_path):
    build = tmp_path / "build"
    build_tree(build)
    block = datasheet.write_tables(build, tmp_path / "out", CONFIGURATIONS)
    files = {path.name: path.read_text() for path in (tmp_path / "out").iterdir()}
    assert set(files) == {"spec_rows.rst", "spec_corners.rst", "bias.rst", "arm.rst", "low_gain.rst", "band.rst",
                          "model.rst", "model_card.rst"}
    assert "-16.48" in files["model.rst"] and "17.63" in files["model.rst"] and "0.0567" in files["model.rst"]
    # |6 - 7.5j| at 57 GHz and |7.2 + 3.1j| at 64 GHz
    assert "``lg_s21_57_db``      Low-gain S21 at 57 GHz" in files["band.rst"]
    assert "19.65" in files["band.rst"] and "17.89" in files["band.rst"]
    for text in files.values():
        assert text.startswith(".. Generated by make datasheet-tables (varsel/datasheet.py) from ")
    assert "report of 2026-12-24 00:03 UTC, signoff 1.6c, verdict OPEN" in files["spec_rows.rst"]
    assert "High-gain \\|Delta\\|, greatest" in files["spec_rows.rst"]
    assert "logs of 2026-12-23 23:53 UTC" in files["bias.rst"]
    assert "20.63 (sample 1)  22.68 (sample 2)" in files["bias.rst"]
    assert block.startswith(datasheet.MARKER_START) and block.endswith(datasheet.MARKER_END)
    assert ("| High-gain S21 at 60 GHz | at least 12 dB | 20.69 dB | 19.08 dB | ss_hot | met | "
            "core extracted, rest schematic |") in block
    assert ("| Transmit-state isolation at 60 GHz, drawn switch | at least 15 dB | 19.23 dB | 17.52 dB | "
            "ss_hot | met | extracted (varsel_trsw) |") in block
    assert "| not measured | not measured | n/a |" in block


def test_model_card_tables_give_each_parameter_in_its_unit(tmp_path):
    build = tmp_path / "build"
    build_tree(build)
    datasheet.write_tables(build, tmp_path / "out", CONFIGURATIONS)
    text = (tmp_path / "out" / "model_card.rst").read_text()
    lines = text.splitlines()
    # sw_l1_h=5.76097206e-11 H, s1_knee_hg_v=0.104807624 V, s2h_tau_s=2e-12 s, s1_21_f2 in GHz
    assert any(line.startswith("``sw_l1_h``") and " pH " in line and line.split()[-3:] == ["57.61"] * 3
               for line in lines), text
    assert any(line.startswith("``s1_knee_hg_v``") and " mV " in line and line.split()[-1] == "104.8"
               for line in lines)
    assert any(line.startswith("``s2h_tau_s``") and " ps " in line and line.split()[-1] == "2" for line in lines)
    assert sum(line.startswith(("tt", "ss_hot", "ff_cold")) and " Y21 " in line for line in lines) == 9


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".model arm varsel\n", ""), "does not begin with"),
    (lambda text: text.replace("+ sw_r1_ohm=", "+ sw_r1_ohm ="), "line 5: not a parameter line"),
    (lambda text: text.replace("+ sw_r1_ohm=1.50856739", "+ sw_r1_ohm=1.5o856739"), "sw_r1_ohm is not a number"),
    (lambda text: text.replace("+ sw_r1_ohm=1.50856739", "+ sw_r1_ohm=nan"), "sw_r1_ohm is not finite"),
    (lambda text: text + "+ sw_r1_ohm=2\n", "sw_r1_ohm is given twice"),
    (lambda text: text.replace("+ sw_r1_ohm=1.50856739\n", ""), "no sw_r1_ohm"),
    (lambda text: text + "+ s3_knee_v=0.1\n", "s3_knee_v has no place"),
])
def test_a_garbled_or_incomplete_model_card_fails(tmp_path, change, message):
    build = tmp_path / "build"
    run = build_tree(build)
    path = run / "spec" / "model" / "ss_hot" / "model_card.sp"
    path.write_text(change(path.read_text()))
    with pytest.raises(DatasheetError, match=message):
        datasheet.write_tables(build, tmp_path / "out", CONFIGURATIONS)
    path.unlink()
    with pytest.raises(DatasheetError, match="no model card"):
        datasheet.write_tables(build, tmp_path / "out", CONFIGURATIONS)


def test_readme_block_is_replaced_between_its_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# VARSEL\n\nText above.\n\n{datasheet.MARKER_START} old -->\n| old |\n"
                      f"{datasheet.MARKER_END}\n\nText below.\n")
    datasheet.replace_readme(readme, f"{datasheet.MARKER_START} new -->\n| new |\n{datasheet.MARKER_END}")
    assert readme.read_text() == (f"# VARSEL\n\nText above.\n\n{datasheet.MARKER_START} new -->\n| new |\n"
                                  f"{datasheet.MARKER_END}\n\nText below.\n")
    readme.write_text("# VARSEL\n\n| Row | Limit |\n")
    with pytest.raises(DatasheetError, match="marker"):
        datasheet.replace_readme(readme, "block")


def test_rst_table_and_escapes():
    assert datasheet.rst_escape("|Delta| of *x* at net_") == "\\|Delta\\| of \\*x\\* at net\\_"
    assert datasheet.rst_table(["A", "Bee"], [["x", ""], ["long", "y"]]) == [
        "====  ===", "A     Bee", "====  ===", "x", "long  y", "====  ==="]
    with pytest.raises(DatasheetError, match="first cell"):
        datasheet.rst_table(["A", "B"], [["", "y"]])


# THE PROJECT'S LIMITS

def test_project_limits_mark_the_model_rows():
    corners, rows = datasheet.read_limits(datasheet.limits_of("varsel", ROOT))
    assert corners == ("tt", "ss_hot", "ss_cold", "ff_cold")
    by_name = {row.name: row for row in rows}
    assert {name for name, row in by_name.items() if row.bench == datasheet.MODEL_BENCH} == \
        {"model_hg_gain", "model_lg_gain", "lg_p1db"}
    assert by_name["hg_power_mismatch"].corners == ("tt",)
    assert by_name["hg_gain_mismatch"].expected()[-1] == ("ff_cold", 20)
    _, core = datasheet.read_limits(datasheet.limits_of("varsel_core", ROOT))
    assert [row.name for row in core] == ["tx_isolation"]


def test_limits_need_a_typical_corner(tmp_path):
    limits = tmp_path / "slow.limits.toml"
    limits.write_text('kind = "models"\n[[corner]]\nname = "slow"\n')
    with pytest.raises(DatasheetError, match="no tt corner"):
        datasheet.read_limits(limits)


# BAND

def band_network(s21_db, s22_db):
    frequency = np.array([56e9, 57e9, 60e9, 64e9, 65e9])
    s21 = 10 ** (np.array(s21_db) / 20)
    s22 = 10 ** (np.array(s22_db) / 20)
    return measure.two_port(frequency, np.zeros(5), s21, np.zeros(5), s22)


def test_band_figures_stay_inside_57_to_64_ghz():
    networks = {"hg": band_network([10, 18, 20, 24, 30], [-1, -3, -2, -4, 0]),
                "lg": band_network([0, 6, 8.5, 14, 20], [-9, -2, -5, -3, -1])}
    figures = datasheet.band_figures(networks)
    assert figures["hg_s22_worst_db"] == pytest.approx(-2)
    assert figures["lg_s22_worst_db"] == pytest.approx(-2)
    assert figures["hg_s21_ripple_db"] == pytest.approx(6)
    assert figures["lg_s21_ripple_db"] == pytest.approx(8)
    assert figures["lg_s21_57_db"] == pytest.approx(6)
    assert figures["lg_s21_64_db"] == pytest.approx(14)


def test_band_figures_need_the_band():
    frequency = np.array([50e9, 70e9])
    network = measure.two_port(frequency, np.zeros(2), np.ones(2), np.zeros(2), np.zeros(2))
    with pytest.raises(datasheet.DatasheetError, match="fewer than two points"):
        datasheet.band_figures({"hg": network, "lg": network})


def test_configuration_rows_follow_the_locked_ones():
    config = ROOT / "signoff" / "varsel.toml"
    _, locked = datasheet.read_limits(datasheet.limits_of("varsel", ROOT))
    _, rows = datasheet.read_limits(datasheet.limits_of("varsel", ROOT), config)
    assert [row.name for row in rows[:len(locked)]] == [row.name for row in locked]
    own = {row.name: row for row in rows[len(locked):]}
    assert own and all(row.about.startswith("Beyond the specification:") for row in own.values())
    assert own["gain_step_margin_mismatch"].expected()[-1] == ("ff_cold", 20)
    assert own["hg_nf_kept"].corners == ("ss_hot",)


def test_configuration_rows_need_a_limit(tmp_path):
    config = tmp_path / "varsel.toml"
    config.write_text('[[spec]]\nname = "loose"\nfigure = "sp.hg_s22_db"\nabout = "Beyond the specification: x"\n')
    with pytest.raises(DatasheetError, match="row loose has no limit"):
        datasheet.read_limits(datasheet.limits_of("varsel", ROOT), config)
