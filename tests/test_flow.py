import re
import shutil
from pathlib import Path

import pytest

from dryss import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"
ROUTE_COUNT = "[INFO DRT-0199]   Number of violations = {}.\n"


def finished_run(folder):
    """A work folder laid out as flow/run.sh leaves it, holding the saved excerpts of one real run."""
    reports, logs, timing = folder / flow.REPORTS, folder / flow.LOGS, folder / "timing"
    for path in (reports, logs, timing):
        path.mkdir(parents=True)
    shutil.copy(CASES / "5_route_drc.rpt", reports)
    shutil.copy(CASES / "5_2_route.log", logs)
    for corner in ("slow", "fast", "typical"):
        shutil.copy(CASES / f"{corner}.log", timing)
    return folder


# SLACK
def test_slacks_of_the_slow_session():
    assert flow.slacks(CASES / "slow.log") == (0.48, 0.548)


def test_slacks_of_the_fast_session():
    assert flow.slacks(CASES / "fast.log") == (2.885, 0.193)


@pytest.mark.parametrize("change", [("worst slack min 0.548\n", ""), ("worst slack max 0.480", "worst slack max 0.4o"),
                                    ("worst slack min 0.548\n", "worst slack min 0.548\nworst slack min 0.548\n"),
                                    ("worst slack max 0.480", "worst slack max INF")])
def test_a_missing_doubled_unreadable_or_infinite_slack_fails(tmp_path, change):
    log = tmp_path / "slow.log"
    log.write_text((CASES / "slow.log").read_text().replace(*change))
    with pytest.raises(flow.FlowError, match="slow.log"):
        flow.slacks(log)


@pytest.mark.parametrize("line", ["[ERROR STA-0164] spef file not found.",
                                  "Warning: There is 1 unconstrained endpoint.",
                                  "[WARNING STA-0337] port 'INWIN' not found."])
def test_a_session_that_printed_an_error_or_a_warning_fails(tmp_path, line):
    log = tmp_path / "fast.log"
    log.write_text((CASES / "fast.log").read_text() + line + "\n")
    with pytest.raises(flow.FlowError, match=re.escape(line)):
        flow.slacks(log)


# LAYOUT AND POWER
def test_area_cells_antennas_and_power_of_the_typical_session():
    log = CASES / "typical.log"
    assert flow.area_um2(log) == 52640
    assert flow.cell_usage(log) == (18131 - 11108 - 1536 - 1, 560)
    assert flow.antenna_violations(log) == 0
    assert flow.power_mw(log) == pytest.approx(3.336358)


def test_a_power_table_without_its_total_fails(tmp_path):
    log = tmp_path / "typical.log"
    log.write_text("\n".join(line for line in (CASES / "typical.log").read_text().splitlines()
                             if not line.startswith("Total ")))
    with pytest.raises(flow.FlowError, match="typical.log: expected one line with the total power"):
        flow.power_mw(log)


# ROUTE
def test_a_clean_route_has_no_violations():
    assert flow.route_violations(CASES / "5_route_drc.rpt", CASES / "5_2_route.log") == 0


def test_each_violation_of_a_report_counts(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text(ROUTE_COUNT.format(4))
    assert flow.route_violations(CASES / "5_route_drc_violations.rpt", log) == 4


def test_a_report_that_disagrees_with_the_router_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text(ROUTE_COUNT.format(1999))
    with pytest.raises(flow.FlowError, match="holds 4 violations"):
        flow.route_violations(CASES / "5_route_drc_violations.rpt", log)


def test_an_unparsed_line_of_the_route_report_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text((CASES / "5_route_drc_violations.rpt").read_text() + "violations: 4\n")
    with pytest.raises(flow.FlowError, match="5_route_drc.rpt: unparsed line: violations: 4"):
        flow.route_violations(report, CASES / "5_2_route.log")


# A WHOLE RUN
def test_a_script_that_fails_raises_and_shows_its_progress(tmp_path, monkeypatch, capsys):
    script = tmp_path / "run.sh"
    script.write_text('echo "Running floorplan.tcl, stage 2_1_floorplan"\necho "[ERROR PDN-0185] no rows"\nexit 3\n')
    monkeypatch.setattr(flow, "SCRIPT", script)
    with pytest.raises(flow.FlowError, match="run.sh exited with 3"):
        flow.run(tmp_path)
    assert "flow: Running floorplan.tcl, stage 2_1_floorplan" in capsys.readouterr().err
    assert "PDN-0185" in (tmp_path / "flow.log").read_text()


def test_the_ten_figures_of_a_finished_run(tmp_path):
    found = flow.figures(finished_run(tmp_path))
    assert list(found) == flow.FIGURES
    assert found["setup_slack_slow_ns"] == 0.48 and found["hold_slack_fast_ns"] == 0.193
    assert found["route_violations"] == 0 and found["cells"] == 5486


@pytest.mark.parametrize("missing", [flow.REPORTS / "5_route_drc.rpt", flow.LOGS / "5_2_route.log",
                                     Path("timing") / "fast.log", Path("timing") / "typical.log"])
def test_a_missing_report_fails_and_names_it(tmp_path, missing):
    folder = finished_run(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(flow.FlowError, match=f"missing report .*{missing.name}"):
        flow.figures(folder)


def test_the_bench_prints_each_figure_and_its_source(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(finished_run(tmp_path)))
    monkeypatch.setattr(flow, "run", lambda folder: None)
    assert flow.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines[:10]] == flow.FIGURES
    assert lines[2] == "setup_slack_slow_ns = 0.48"
    assert lines[10:] == flow.labels("flow", flow.FIGURES)


def test_a_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def fails(folder):
        raise flow.FlowError("flow/run.sh exited with 2, see flow.log")

    monkeypatch.setattr(flow, "run", fails)
    assert flow.main([]) != 0
    printed = capsys.readouterr()
    assert " = " not in printed.out and "exited with 2" in printed.err
