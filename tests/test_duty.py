import types

import numpy as np
import pytest

from dryss import duty
from dryss.decks import BenchError

VDD = 1.8


def square(frequency, high_share, cycles, vc=None, points=100):
    """A clean clock and a steady or ramping VC on a uniform grid, as a wrdata table."""
    period = 1 / frequency
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = (time / period) % 1
    # Straight edges 0.02 of a period long, centred a share apart, so that mid-supply falls exactly on the share.
    clock = VDD * np.clip(np.minimum(phase - 0.04, 0.06 + high_share - phase) / 0.02, 0, 1)
    vc = np.full_like(time, 1.1) if vc is None else vc(time)
    return {"time": time, "v(ck)": clock, "v(spine_far)": clock, "v(xdcc.vc)": vc,
            "v(xdcc.sense_avg)": np.full_like(time, 0.9), "v(xdcc.senseb_avg)": np.full_like(time, 0.905),
            "i(vdcc)": np.full_like(time, -60e-6), "i(vspine)": np.full_like(time, -3e-3)}


def results(**changes):
    found = {case.tag: {"duty_far_pct": 50.0, "duty_input_pct": case.duty * 100, "vc_drift_mv": 0.5,
                        "dcc_power_uw": 100.0, "spine_power_mw": 5.0} for case in duty.CASES}
    for tag, values in changes.items():
        found[tag] |= values
    return found


# THE 2 MV RULE
def test_a_case_within_2_mv_is_settled():
    assert duty.unsettled(results(**{"600_42": {"vc_drift_mv": 1.99}})) == []


def test_a_case_over_2_mv_is_named():
    messages = duty.unsettled(results(**{"1200_58": {"vc_drift_mv": 2.01}}))
    assert len(messages) == 1 and messages[0].startswith("1200_58:")


def test_a_drift_that_is_not_a_number_is_unsettled():
    assert duty.unsettled(results(**{"600_58": {"vc_drift_mv": float("nan")}}))


def test_the_bench_fails_when_vc_has_not_settled(monkeypatch, tmp_path):
    setup = types.SimpleNamespace(corner="tt", tag="", vdd=VDD, folder=tmp_path, simulate=lambda name, text: "",
                                  includes=lambda top=True: "")
    monkeypatch.setattr(duty, "measure_case", lambda table, case, vdd: results()[case.tag] | {
        "vc_v": 1.1, "offset_mv": 5.0, "vc_drift_mv": 2.5 if case.tag == "600_42" else 0.1})
    monkeypatch.setattr(duty.measure, "read_wrdata", lambda path, names: {})
    with pytest.raises(BenchError, match="600_42"):
        duty.duty_bench(setup)


# FIGURES
def test_figures_take_the_worst_case():
    found = duty.figures(results(**{"600_42": {"duty_far_pct": 48.7}, "1200_58": {"duty_far_pct": 51.4},
                                    "1200_42": {"dcc_power_uw": 120.0, "spine_power_mw": 5.2},
                                    "600_58": {"vc_drift_mv": 1.5}}))
    assert found["duty_min_pct"] == 48.7 and found["duty_max_pct"] == 51.4
    assert found["input_duty_min_pct"] == pytest.approx(42.0) and found["input_duty_max_pct"] == pytest.approx(58.0)
    assert found["vc_drift_mv"] == 1.5
    # Power is the worse of the two inputs at 1.2 GHz, not the 0.6 GHz cases.
    assert found["dcc_power_uw"] == 120.0 and found["spine_power_mw"] == 5.2


def test_a_missing_case_fails():
    found = results()
    del found["1200_42"]
    with pytest.raises(BenchError, match="1200_42"):
        duty.figures(found)


def test_a_missing_figure_fails():
    found = results()
    del found["600_58"]["duty_far_pct"]
    with pytest.raises(BenchError, match="600_58.duty_far_pct"):
        duty.figures(found)


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(BenchError, match="1200_58.dcc_power_uw"):
        duty.figures(results(**{"1200_58": {"dcc_power_uw": float("inf")}}))


def test_every_figure_has_a_source():
    assert all(duty.sources.source("duty", name) for name in duty.figures(results()))


# MEASUREMENT
def test_a_case_reads_duty_power_and_a_steady_vc():
    case = duty.Case(1.2e9, 0.42)
    found = duty.measure_case(square(1.2e9, 0.42, 80), case, VDD)
    assert found["duty_far_pct"] == pytest.approx(42.0, abs=0.05)
    assert found["duty_input_pct"] == pytest.approx(42.0, abs=0.05)
    assert found["vc_drift_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["dcc_power_uw"] == pytest.approx(108.0)
    assert found["spine_power_mw"] == pytest.approx(5.4)
    # The averages settle apart by the OTA's offset.
    assert found["offset_mv"] == pytest.approx(5.0)


def test_vc_drift_is_read_over_the_last_50_cycles_only():
    case = duty.Case(0.6e9, 0.58)
    period = case.period
    # VC falls 10 mV over the first 30 cycles and then rises 3 mV over the last 50.
    ramp = lambda time: 1.0 + np.where(time < 30 * period, -0.01 * time / (30 * period),
                                       -0.01 + 0.003 * (time - 30 * period) / (50 * period))
    found = duty.measure_case(square(0.6e9, 0.58, 80, ramp), case, VDD)
    # Cycle means run from the middle of the first judged cycle to that of the last: 49 of the 50 cycles' rise.
    assert found["vc_drift_mv"] == pytest.approx(3.0 * 49 / 50, rel=1e-3)


def test_a_stopped_output_reads_0_or_100():
    time = np.linspace(0, 1e-7, 1001)
    assert duty.duty_pct(time, np.full_like(time, VDD), VDD / 2) == 100.0
    assert duty.duty_pct(time, np.zeros_like(time), VDD / 2) == 0.0


def test_a_short_table_fails():
    case = duty.Case(1.2e9, 0.58)
    with pytest.raises(BenchError, match="points"):
        duty.measure_case(square(1.2e9, 0.58, 80, points=5), case, VDD)


# DECK
def deck_text(tmp_path):
    setup = types.SimpleNamespace(corner="ss", includes=lambda top=True: ".include header\n.include cells")
    table = duty.starts("ss")
    runs = [(case.tag, case, table[case.tag], 1e-7, 0.0) for case in duty.CASES]
    return duty.deck(setup, runs)


def test_one_session_switches_every_case_by_alterparam_and_reset(tmp_path):
    text = deck_text(tmp_path)
    assert text.count("\ntran ") == len(duty.CASES)
    assert text.count("\nreset") == len(duty.CASES) - 1
    # The first case is the deck's own parameters, each later one is switched in.
    assert ".param freq=6.000000e+08 duty=4.200000e-01" in text
    assert "alterparam duty = 5.800000e-01" in text and "alterparam freq = 1.200000e+09" in text


def test_the_deck_joins_the_blocks_without_an_ideal_current_source(tmp_path):
    text = deck_text(tmp_path)
    assert "xbias vdd_bias 0 vdd_bias nbias pbias bias" in text
    assert "xdcc vdd_dcc 0 nbias ck en spine_far spine_farb dcc_out dcc" in text
    assert not [line for line in text.splitlines() if line[:1].lower() == "i"]
    assert "ven en 0 dc {vdd}" in text
    assert len([line for line in text.splitlines() if line.startswith(("rwire", "cwire"))]) == 10


def test_vc_and_the_averages_start_from_the_table(tmp_path):
    text = deck_text(tmp_path)
    assert ".ic v(xdcc.vc)={vc0} v(xdcc.sense_avg)={sense_avg0}" in text
    assert f"alterparam vc0 = {duty.STARTS['ss']['1200_58'][0]:.6e}" in text


def test_a_corner_without_start_values_fails():
    with pytest.raises(BenchError, match="no start values"):
        duty.starts("ff_hot")
