import dataclasses
import json
import shutil
from pathlib import Path

import pytest

from dryss import blocks, model
from dryss.decks import BenchError
from dryss.parameters import Parameters

CASES = Path(__file__).resolve().parent / "cases"
FIGURES = ("bandwidth_min_mhz", "bandwidth_max_mhz", "peaking_db")


def proportional_set():
    """The typical set with its own code gains exactly proportional to the code."""
    parameters = Parameters.load(CASES / "parameters_tt.json")
    return dataclasses.replace(parameters, sscp_code_gain=[code / 16 for code in range(32)])


def set_figures(parameters):
    swept = model.sweep(parameters)
    return {f"model_{name}": swept[name] for name in FIGURES}


@pytest.fixture(scope="module")
def own():
    """The proportional set's figures from the model alone."""
    return set_figures(proportional_set())


# KNOWN LAWS

def test_proportional_law_gives_the_sets_own_figures(own):
    parameters = proportional_set()
    found = blocks.trim_model(parameters, parameters.sscp_gm_s, [code / 16 for code in range(32)])
    assert found == pytest.approx(own, rel=1e-9)


def test_same_currents_at_another_gm_give_the_same_figures(own):
    # Twice the Gm at code 16 with every ratio halved is the same current at every code.
    parameters = proportional_set()
    found = blocks.trim_model(parameters, 2 * parameters.sscp_gm_s, [code / 32 for code in range(32)])
    assert found == pytest.approx(own, rel=1e-9)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_law_gives_the_committed_figures(corner):
    parameters = blocks.committed_parameters(corner)
    found = blocks.trim_model(parameters, parameters.sscp_gm_s, parameters.sscp_code_gain)
    assert found == pytest.approx(set_figures(parameters), rel=1e-9)
    assert found["model_bandwidth_min_mhz"] >= 1.5


def test_top_codes_at_half_weight_lower_the_bandwidth(own):
    # Codes 16 to 31 at half their weight: code 16 itself halves, so the measured Gm halves and the ratios to it
    # double below code 16.
    parameters = proportional_set()
    gains = [code / 8 if code < 16 else code / 16 for code in range(32)]
    found = blocks.trim_model(parameters, parameters.sscp_gm_s / 2, gains)
    assert found["model_bandwidth_min_mhz"] < 0.8 * own["model_bandwidth_min_mhz"]
    assert found["model_bandwidth_max_mhz"] <= own["model_bandwidth_max_mhz"] * (1 + 1e-9)


def test_codes_the_rule_never_picks_move_nothing(own):
    # Codes 0 to 11 doubled.
    parameters = proportional_set()
    gains = [code / 8 if code < 12 else code / 16 for code in range(32)]
    found = blocks.trim_model(parameters, parameters.sscp_gm_s, gains)
    assert found == pytest.approx(own, rel=1e-9)


def test_unstable_loop_prints_no_model_figure():
    # Thirty times the gain at every code.
    parameters = proportional_set()
    assert blocks.trim_model(parameters, 30 * parameters.sscp_gm_s, [code / 16 for code in range(32)]) == {}


# BROKEN INPUTS

def test_missing_set_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        blocks.committed_parameters("tt", tmp_path)


def test_garbled_set_fails(tmp_path):
    (tmp_path / "parameters_tt.json").write_text((CASES / "parameters_tt.json").read_text()[:-40])
    with pytest.raises(BenchError, match="cannot read"):
        blocks.committed_parameters("tt", tmp_path)


def test_set_of_another_corner_fails(tmp_path):
    shutil.copy(CASES / "parameters_ss.json", tmp_path / "parameters_tt.json")
    with pytest.raises(BenchError, match="corner"):
        blocks.committed_parameters("tt", tmp_path)


@pytest.mark.parametrize("change", [{"sscp_gm_s": 0}, {"sscp_gm_s": "1e-6"}, {"sscp_code_gain": [float("nan")] * 32}])
def test_set_without_a_usable_gm_or_gain_fails(tmp_path, change):
    data = json.loads((CASES / "parameters_tt.json").read_text()) | change
    (tmp_path / "parameters_tt.json").write_text(json.dumps(data))
    with pytest.raises(BenchError, match="positive numbers"):
        blocks.committed_parameters("tt", tmp_path)


def test_short_or_non_finite_law_fails():
    parameters = proportional_set()
    with pytest.raises(BenchError):
        blocks.trim_model(parameters, parameters.sscp_gm_s, [code / 16 for code in range(31)])
    with pytest.raises(BenchError):
        blocks.trim_model(parameters, parameters.sscp_gm_s, [float("nan")] * 32)
