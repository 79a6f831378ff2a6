import pytest

from dryss import loop
from dryss.decks import Setup


def fake_setup(tmp_path):
    return Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, "tt")


def test_names_carry_n12_before_the_unit():
    assert loop.named_for("phase_pp_ps", 12) == "phase_pp_n12_ps"
    assert loop.named_for("frequency_error_ppm", 12) == "frequency_error_n12_ppm"
    assert loop.named_for("kvco_mhz_per_v", 12) == "kvco_n12_mhz_per_v"
    assert loop.named_for("band", 12) == "band_n12"
    assert loop.named_for("phase_pp_ps", 24) == "phase_pp_ps"
    assert loop.named_for("phase_pp_ps", 18) == "phase_pp_ps"


def test_bench_runs_both_n_in_folders_of_their_own(tmp_path, monkeypatch):
    seen = {}

    def run(setup, n_value):
        seen[n_value] = setup.folder
        setup.log.append((f"closed{n_value}", float(n_value)))
        return {"phase_pp_ps": float(n_value), "step_error_pct": n_value / 2}

    monkeypatch.setattr(loop, "loop", run)
    setup = fake_setup(tmp_path)
    found = loop.loop_bench(setup)
    assert found == {"phase_pp_ps": 24.0, "step_error_pct": 12.0, "phase_pp_n12_ps": 12.0, "step_error_n12_pct": 6.0}
    assert seen[24] == tmp_path and seen[12] == tmp_path / "n12"
    assert sorted(spent for _, spent in setup.log) == [12.0, 24.0]


def test_a_failing_n_fails_the_bench(tmp_path, monkeypatch):
    def run(setup, n_value):
        if n_value == 12:
            raise loop.BenchError("no lock")
        return {"phase_pp_ps": 1.0}

    monkeypatch.setattr(loop, "loop", run)
    with pytest.raises(loop.BenchError):
        loop.loop_bench(fake_setup(tmp_path))


def test_open_windows_hold_whole_reference_periods():
    assert loop.open_windows(24) == pytest.approx((25e-9, 45e-9, 65e-9))
    assert loop.open_windows(12) == pytest.approx((25e-9, 65e-9, 105e-9))


def test_band_level_is_the_root_inside_the_window():
    points = [(0.6, 0.9e9), (0.9, 1.2e9), (1.2, 1.4e9)]
    level = loop.band_level(points, 1.0e9, 1.8)
    assert 0.6 < level < 0.9
    with pytest.raises(loop.BenchError):
        loop.band_level(points, 3.0e9, 1.8)
