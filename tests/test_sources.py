import json
import tomllib
import types
from pathlib import Path

import pytest

from dryss import bench, loop, sources

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = "schematic with the extracted vco"
JITTER = "model estimate from .noise and the ISF on the schematic with the extracted vco"


def spec_figures():
    figures = set()
    for name in ("dryss.toml", "dryss.limits.toml"):
        rows = tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
        figures |= {row["figure"] for row in rows}
    return sorted(figures)


# TABLE
def test_the_table_holds_the_six_sources():
    assert list(sources.SOURCES.values()) == ["model", SCHEMATIC, "extracted vco alone", "RTL around the model",
                                              "routed layout of the logic with its extracted wires",
                                              "schematic of blocks without the vco"]


def test_jitter_is_a_model_estimate_on_the_extracted_vco():
    assert sources.source("jitter", "rms_ps") == JITTER
    assert sources.source("jitter", "share_ring_pct") == JITTER
    assert sources.source("model", "jitter_ps") == JITTER


@pytest.mark.parametrize("figure", ["fmin_ghz", "fmax_ghz", "overlap_min_pct"])
def test_range_is_the_schematic_with_the_extracted_vco(figure):
    assert sources.source("tuning", figure) == SCHEMATIC


def test_spur_is_the_schematic_with_the_extracted_vco():
    assert sources.source("loop", "spur_dbc") == SCHEMATIC


@pytest.mark.parametrize("bench_name, figure", [("blocks", "lock_time_n12_us"), ("blocks", "lock_time_n24_us"),
                                                ("model", "lock_time_us")])
def test_lock_time_is_the_rtl_around_the_model(bench_name, figure):
    assert sources.source(bench_name, figure) == "RTL around the model"


def test_model_agreement_names_both_sides():
    assert sources.source("loop", "step_error_pct") == f"model against the {SCHEMATIC}"


@pytest.mark.parametrize("figure, words", [("phase_pp_n12_ps", SCHEMATIC), ("frequency_error_n12_ppm", SCHEMATIC),
                                           ("step_error_n12_pct", f"model against the {SCHEMATIC}")])
def test_loop_figures_at_n12_take_the_loop_rule(figure, words):
    assert sources.source("loop", figure) == words


@pytest.mark.parametrize("figure", sorted(sources.FIGURES["loop"]))
def test_every_loop_figure_at_n12_has_its_source(figure):
    assert sources.source("loop", loop.named_for(figure, 12)) == sources.source("loop", figure)


def test_model_prefix_is_the_model():
    assert sources.source("trim", "model_bandwidth_min_mhz") == "model"
    assert sources.source("trim", "inl_lsb") == "schematic of blocks without the vco"


@pytest.mark.parametrize("figure", ["duty_min_pct", "duty_max_pct", "spine_power_mw"])
def test_duty_is_the_schematic_without_the_vco(figure):
    assert sources.source("duty", figure) == "schematic of blocks without the vco"


@pytest.mark.parametrize("figure", spec_figures())
def test_every_row_figure_has_a_source(figure):
    bench_name, _, name = figure.partition(".")
    label = sources.source(bench_name, name)
    assert any(words in label for words in sources.SOURCES.values())


# UNKNOWN FIGURES
@pytest.mark.parametrize("bench_name, figure", [("loop", "phase_pp_n30_ps"), ("tuning", "spur_dbc"),
                                                ("nobench", "rms_ps")])
def test_an_unknown_figure_raises(bench_name, figure):
    with pytest.raises(sources.SourceError):
        sources.source(bench_name, figure)


def run_bench(monkeypatch, capsys, found):
    monkeypatch.setitem(bench.BENCHES, "trim", lambda setup, options: found)
    monkeypatch.setattr(bench.Setup, "standalone",
                        classmethod(lambda cls, *arguments: types.SimpleNamespace(behavioural=frozenset(), log=[])))
    code = bench.main(["trim", "--corner", "tt"])
    return code, capsys.readouterr()


def test_a_bench_with_an_unlabelled_figure_fails_and_prints_no_figure(monkeypatch, capsys):
    code, printed = run_bench(monkeypatch, capsys, {"inl_lsb": 0.5, "mystery_ps": 1.0})
    assert code != 0
    assert "inl_lsb =" not in printed.out and "mystery_ps" in printed.err


def test_a_bench_prints_each_source_after_its_figures(monkeypatch, capsys):
    code, printed = run_bench(monkeypatch, capsys, {"inl_lsb": 0.5, "model_peaking_db": 1.0})
    lines = printed.out.splitlines()
    assert code == 0
    assert lines[:4] == ["inl_lsb = 0.5", "model_peaking_db = 1", "source of inl_lsb: schematic of blocks without the vco",
                         "source of model_peaking_db: model"]
    assert not any(" = " in line for line in lines if line.startswith("source of "))


# WRITTEN FILES
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_parameter_sets_name_their_source(corner):
    source = json.loads((ROOT / "tests" / "cases" / f"parameters_{corner}.json").read_text())["source"]
    assert source.startswith(f"blocks bench at {corner}, {SCHEMATIC}, run ")


def test_jitter_spectra_name_their_source():
    assert sources.written_source(ROOT / "tests" / "cases" / "jitter_sources_ss.csv").startswith(
        f"jitter bench at ss, {JITTER}, run ")
