import json
import shutil
from pathlib import Path

import matplotlib.image
import pytest

from dryss import datasheet, plots

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
ROWS = {row["name"]: row for row in datasheet.limits_rows()}


def run_folder(tmp_path, name="dryss", values_lines=None):
    """A sign-off run's folder holding the saved excerpts of one clean-clone run's report and values."""
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / f"report_{name}.json", folder / "report.json")
    text = (CASES / f"values_{name}.csv").read_text()
    if values_lines is not None:
        lines = text.splitlines()
        text = "\n".join([lines[0]] + values_lines(lines[1:])) + "\n"
    (folder / "spec" / "values.csv").write_text(text)
    return folder


@pytest.fixture
def dryss_run(tmp_path):
    folder = run_folder(tmp_path)
    return datasheet.read_report(folder), datasheet.read_values(folder)


# FIGURES BY CORNER
def test_figures_at_each_corner(dryss_run):
    report, values = dryss_run
    entry = datasheet.result(ROWS["range_low"], report, values)
    assert [entry["cells"][corner] for corner in datasheet.CORNERS] == ["0.2335", "0.2119", "0.2913"]
    assert entry["verdict"]["words"] == "met"


@pytest.mark.parametrize("order", [list, lambda lines: list(reversed(lines))])
def test_the_worst_sample_follows_the_limit_in_either_order(tmp_path, order):
    values = datasheet.read_values(run_folder(tmp_path, values_lines=order))
    low, _ = datasheet.corner_figures(ROWS["duty_low"], values)
    high, _ = datasheet.corner_figures(ROWS["duty_high"], values)
    assert (low["tt"], low["ss"], low["ff"]) == (49.4532, 50.0354, 49.2395)
    assert (high["tt"], high["ss"], high["ff"]) == (49.8761, 50.7192, 49.8151)


def test_a_row_judged_at_one_corner_names_it_elsewhere(dryss_run):
    report, values = dryss_run
    entry = datasheet.result(ROWS["power"], report, values)
    assert entry["cells"] == {"tt": "10.05", "ss": "judged at tt only", "ff": "judged at tt only"}


def test_a_figure_missing_at_a_corner_stops_naming_row_and_corner(tmp_path):
    values = datasheet.read_values(run_folder(tmp_path, values_lines=lambda lines: [
        line for line in lines if not line.startswith("range_low,ss,")]))
    with pytest.raises(datasheet.DatasheetError, match="range_low at ss"):
        datasheet.corner_figures(ROWS["range_low"], values)


def test_a_row_missing_from_the_values_stops_naming_it(tmp_path):
    values = datasheet.read_values(run_folder(tmp_path, values_lines=lambda lines: [
        line for line in lines if not line.startswith("fmax_doubled_wires,")]))
    with pytest.raises(datasheet.DatasheetError, match="fmax_doubled_wires"):
        datasheet.corner_figures(ROWS["fmax_doubled_wires"], values)


def test_a_garbled_value_stops(tmp_path):
    folder = run_folder(tmp_path, values_lines=lambda lines: [line.replace("0.233477", "0.23x") for line in lines])
    with pytest.raises(datasheet.DatasheetError, match="values.csv line 2"):
        datasheet.read_values(folder)


def test_the_drawn_cells_area_has_no_corner(tmp_path):
    folder = run_folder(tmp_path, "vco")
    entry = datasheet.result(ROWS["area_vco"], datasheet.read_report(folder), datasheet.read_values(folder))
    assert entry["cells"]["tt"] == "20818 (the bounding box of vco)"
    assert entry["verdict"]["words"] == "measured (stretch, gates nothing)"
    assert entry["source"] == "extracted vco alone"


# VERDICTS
def test_verdicts_come_from_the_report(dryss_run):
    report, values = dryss_run
    words = {name: datasheet.result(ROWS[name], report, values)["verdict"]["words"]
             for name in ("range_low", "logic_failed", "fmax_doubled_wires", "jitter", "jitter_stretch",
                          "spur_stretch")}
    assert words == {"range_low": "met", "logic_failed": "missed, on signoff/pending",
                     "fmax_doubled_wires": "missed, on signoff/pending", "jitter": "not measured",
                     "jitter_stretch": "not measured (stretch, gates nothing)",
                     "spur_stretch": "met (stretch, gates nothing)"}


def test_an_unmeasured_row_says_so_and_writes_no_figure(dryss_run):
    report, values = dryss_run
    entry = datasheet.result(ROWS["jitter"], report, values)
    assert entry["cells"] == {"tt": "judged at ss only", "ss": "no value", "ff": "judged at ss only"}
    assert datasheet.worst(ROWS["jitter"], report, values) == "no value in this run"


def test_a_row_measured_at_some_corners_keeps_their_figures(tmp_path):
    folder = run_folder(tmp_path, values_lines=lambda lines: [
        line for line in lines if not line.startswith("range_low,ss,")])
    report = datasheet.read_report(folder)
    item = next(item for item in report["checks"]["spec"]["items"] if item["name"] == "range_low")
    item["status"] = "error"
    entry = datasheet.result(ROWS["range_low"], report, datasheet.read_values(folder))
    assert entry["cells"] == {"tt": "0.2335", "ss": "no value", "ff": "0.2913"}
    assert entry["verdict"]["words"] == "not measured"


def test_the_worst_figure_of_a_missed_row(dryss_run):
    report, values = dryss_run
    assert datasheet.worst(ROWS["fmax_doubled_wires"], report, values) == "1.131 GHz at ss"


@pytest.mark.parametrize("name", ["range_low", "spur_stretch"])
def test_a_row_without_an_item_or_note_stops(tmp_path, name):
    folder = run_folder(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    spec = report["checks"]["spec"]
    spec["items"] = [item for item in spec["items"] if item["name"] != name]
    spec["notes"] = [note for note in spec["notes"] if name not in note]
    with pytest.raises(datasheet.DatasheetError, match=name):
        datasheet.verdict(ROWS[name], report)


def test_a_missing_report_stops_naming_it(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="report.json"):
        datasheet.read_report(tmp_path)


def test_a_report_without_its_spec_check_stops(tmp_path):
    folder = run_folder(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    del report["checks"]["spec"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="spec"):
        datasheet.read_report(folder)


def test_the_generator_stops_on_a_build_folder_without_a_run(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no sign-off report"):
        datasheet.write(tmp_path, out=tmp_path / "datasheet.md")
    assert not (tmp_path / "datasheet.md").exists()


# SOURCES
def test_the_source_is_the_projects_table_not_the_printed_one(dryss_run):
    report, values = dryss_run
    assert "source of duty_min_pct: schematic with the extracted vco" in (CASES / "duty_tt_sample_1.log").read_text()
    assert datasheet.result(ROWS["duty_low"], report, values)["source"] == "schematic of blocks without the vco"
    assert datasheet.result(ROWS["jitter"], report, values)["source"].startswith("model estimate")


# PRINTED FIGURES
def test_printed_figures_of_the_duty_and_flow_benches():
    duty = datasheet.printed_figures(CASES / "duty_tt_sample_1.log")
    assert (duty["dcc_power_uw"], duty["spine_power_mw"]) == (122.326, 5.24761)
    flow = datasheet.printed_figures(CASES / "flow.log")
    assert (flow["power_mw"], flow["area_um2"], flow["flip_flops"]) == (3.33636, 52640, 560)
    assert datasheet.printed_figure(CASES / "loop_tt.log", "power_n12_mw") == 7.37087


@pytest.mark.parametrize("change, words", [(("power_mw = 10.048", "power_mw = 10.048\npower_mw = 10.1"), "twice"),
                                           (("power_mw = 10.048", "power_mw = 10.o48"), "not a number"),
                                           (("power_mw = 10.048\n", ""), "prints no power_mw")])
def test_a_doubled_garbled_or_missing_printed_figure_stops(tmp_path, change, words):
    log = tmp_path / "command.log"
    log.write_text((CASES / "loop_tt.log").read_text().replace(*change))
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.printed_figure(log, "power_mw")


# TEXT
@pytest.mark.parametrize("value, unit, text", [(0.291322, "GHz", "0.2913"), (127.937, "%", "127.9"), (0.48, "ns", "0.48"),
                                               (20817.5886, "", "20818"), (1.0, "", "1"), (-53.3328, "dBc", "-53.33"),
                                               (0.0, "ns", "0"), (19.9791, "%", "19.98")])
def test_numbers(value, unit, text):
    assert datasheet.number(value, unit) == text


def test_an_infinite_figure_stops():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.number(float("inf"), "ns")


def test_limits():
    assert [datasheet.limit_text(ROWS[name]) for name in ("range_low", "range_high", "step_applied", "area_vco")] == [
        "at most 0.6", "at least 1.2", "17 to 23", "no limit"]


# PROJECT TABLES
def test_pending_holds_rows_and_parts():
    pending = datasheet.read_pending(CASES / "pending")
    assert pending["dryss:spec:logic_failed"].startswith("drift_out_of_band fails")
    assert "datasheet" in pending


def test_pins_registers_and_corners_agree_with_their_sources():
    core, (header, logic) = datasheet.pin_tables()
    assert ("SPINE_FAR", "out", "core clock at the spine's far end, 0.6 to 1.2 GHz") in core
    assert header == ["port", "direction", "use"]
    _, registers = datasheet.register_table()
    assert [row[1] for row in registers] == ["CTRL", "DIVN", "PULSE", "BAND", "TRIM", "STATUS", "COUNT", "LOSSES"]
    assert [name for name, _, _ in datasheet.operating_conditions()][:3] == ["tt", "ss", "ff"]


def test_a_note_without_the_section_stops():
    with pytest.raises(datasheet.DatasheetError, match="no section Registers"):
        datasheet.markdown_table("# logic\n\n## Ports\n\n| a |\n|---|\n| b |\n", "Registers", "the note")


# PLOTS
def test_a_missing_plot_input_stops_naming_it(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="tuning.csv"):
        datasheet.make_plots(tmp_path, tmp_path / "spec", True, tmp_path / "plots")


def test_the_range_sweep_plot_keeps_stalled_points(tmp_path):
    path = tmp_path / "range_sweep.png"
    plots.range_sweep(CASES / "range_sweep.csv", path)
    assert matplotlib.image.imread(path).shape[:2] == (500, 800)


def test_a_range_sweep_table_without_its_frequency_stops(tmp_path):
    table = tmp_path / "range_sweep.csv"
    table.write_text((CASES / "range_sweep.csv").read_text().replace("frequency_ghz", "frequency"))
    with pytest.raises(ValueError, match="frequency_ghz"):
        plots.range_sweep(table, tmp_path / "range_sweep.png")
