import math
from pathlib import Path

import pytest

from dryss.parameters import Band, ParameterError, Parameters
from dryss.plant import PRESET_TIME_CONSTANT_S, Outputs, PhaseDetector, Plant

VDD = 1.8
LOCK_OFFSETS = (150e-12, 0.0, -4e-12)  # e0 of either sign, the new fitted sets' is below zero


def flat_parameters(f_a=1.0e9, f_mid=1.2e9, f_b=1.4e9, lock_offset_s=150e-12):
    """Sixteen bands alike, so every case's answer follows from three numbers."""
    return Parameters(
        corner="tt", vdd=VDD, bands=[Band(code, f_a, f_mid, f_b) for code in range(16)], sscp_gm_s=5e-6,
        sscp_code_gain=[code / 16 for code in range(32)], dvdphi_v_per_rad={"12": 0.5, "24": 0.5},
        detector={n: {"kpd_a_per_rad": 2e-7, "weights": [0.5, 0.5], "m": 4, "trim": 16} for n in ("12", "24")},
        filter_r_ohm=8000.0, filter_c1_f=120e-12, filter_c2_f=2e-12, sample_delay_s=5e-10,
        helper_current_a=1e-4, window_periods={"12": 0.25, "24": 0.25}, lock_offset_s=lock_offset_s)


def count_edges(plant, outputs, periods):
    return sum(len(plant.step(outputs).div_edges) for _ in range(periods))


# DIV EDGE COUNT

@pytest.mark.parametrize("psel, frequency", [(0b00, 1.2e9), (0b01, 1.0e9), (0b10, 1.4e9)])
def test_count_at_each_preset(psel, frequency):
    plant = Plant(flat_parameters())
    outputs = Outputs(band=5, n=24, preset=True, psel=psel)
    count_edges(plant, outputs, 40)  # settle onto the preset
    count = count_edges(plant, outputs, 256)
    expected = 256 * frequency / (24 * 50e6)
    assert abs(count - expected) <= 1, f"{count} edges, expected {expected:.1f}"


def test_count_scales_with_n():
    plant = Plant(flat_parameters())
    counts = {}
    for n_value in (12, 24):
        outputs = Outputs(band=0, n=n_value, preset=True, psel=0)
        plant.step(Outputs(band=0, n=n_value, rst=True))
        counts[n_value] = count_edges(plant, outputs, 256)
    assert counts[12] == pytest.approx(512, abs=1) and counts[24] == pytest.approx(256, abs=1), counts


def test_no_edges_in_reset_or_without_bias():
    plant = Plant(flat_parameters())
    assert count_edges(plant, Outputs(rst=True), 20) == 0
    assert count_edges(plant, Outputs(en_bias=False), 20) == 0


def test_frequency_held_beyond_the_window():
    plant = Plant(flat_parameters(1.0e9, 1.2e9, 1.4e9))
    top = plant.frequency(0, 0.72 * VDD)
    assert plant.frequency(0, 0.9 * VDD) == top and plant.frequency(0, 0.1 * VDD) == plant.frequency(0, 0.28 * VDD)
    assert plant.frequency(0, 0.5 * VDD) == pytest.approx(1.2e9)


# PUMP SIGNS

def locked_plant(lock_offset_s=150e-12):
    """A plant whose ring sits exactly at 1.2 GHz with DIV on the lock point, at N = 24."""
    plant = Plant(flat_parameters(lock_offset_s=lock_offset_s))
    plant.step(Outputs(band=0, n=24, rst=True))
    plant.phase = -plant.parameters.lock_offset_s * 1.2e9
    plant.div_next = 0.0
    plant.detector = PhaseDetector()
    if lock_offset_s < 0:
        # The lock point lies before the period, so its DIV edge has already met the reference.
        plant.div_next = 24.0
    return plant


@pytest.mark.parametrize("lock_offset_s", LOCK_OFFSETS)
@pytest.mark.parametrize("shift, sign", [(3, 1), (-3, -1)])
def test_helper_sign(shift, sign, lock_offset_s):
    # DIV three ring periods late means a slow ring, so the helper charges VCTRL.
    plant = locked_plant(lock_offset_s)
    plant.shift_divider(shift)
    outputs = Outputs(band=0, n=24, preset=False, en_helper=True)
    before = plant.vctrl
    charges = [plant.step(outputs).helper_charge_c for _ in range(3)]
    assert sign * sum(charges) > 0, charges
    assert sign * (plant.vctrl - before) > 0
    expected = plant.parameters.helper_current_a * (3 - 0.25) / 1.2e9
    assert sign * charges[1] == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("lock_offset_s", LOCK_OFFSETS)
def test_helper_quiet_inside_the_window(lock_offset_s):
    plant = locked_plant(lock_offset_s)
    outputs = Outputs(band=0, n=24, preset=False, en_helper=True)
    steps = [plant.step(outputs) for _ in range(40)]
    assert all(step.helper_charge_c == 0 for step in steps)
    assert all(step.inwin for step in steps[1:])
    assert abs(plant.offset_periods(24, 0)) < 1e-6


@pytest.mark.parametrize("lock_offset_s", LOCK_OFFSETS)
@pytest.mark.parametrize("ahead, sign", [(0.05, -1), (-0.05, 1)])
def test_sscp_sign(ahead, sign, lock_offset_s):
    # A ring ahead of its edge at the sample is fast, so the sscp discharges VCTRL.
    plant = locked_plant(lock_offset_s)
    plant.phase += ahead
    outputs = Outputs(band=0, n=24, m=4, trim=16, preset=False, en_sscp=True)
    before = plant.vctrl
    step = plant.step(outputs)
    assert sign * step.sscp_charge_c > 0 and sign * (plant.vctrl - before) > 0
    held = 0.5 * 2 * math.pi * ahead
    assert abs(step.sscp_charge_c) == pytest.approx(5e-6 * held * 4 / 1.2e9, rel=0.05)


def test_held_error_bounded():
    plant = Plant(flat_parameters())
    errors = [plant.held_error(24, phase / 100) for phase in range(-100, 101)]
    assert max(errors) <= 0.3 * VDD + 1e-12 and min(errors) >= -0.3 * VDD - 1e-12
    assert plant.held_error(24, 0.0) == 0.0 and plant.held_error(24, 1.0) == 0.0


# PRESETS

@pytest.mark.parametrize("psel, level", [(0b01, 0.346), (0b10, 0.654), (0b00, 0.5)])
def test_preset_settles(psel, level):
    plant = Plant(flat_parameters())
    plant.vctrl = plant.vc1 = 0.2
    outputs = Outputs(band=0, n=24, preset=True, psel=psel)
    plant.step(outputs)
    first = plant.vctrl
    expected_first = level * VDD + (0.2 - level * VDD) * math.exp(-20e-9 / PRESET_TIME_CONSTANT_S)
    assert first == pytest.approx(expected_first, abs=1e-3)
    for _ in range(30):
        plant.step(outputs)
    assert plant.vctrl == pytest.approx(level * VDD, abs=1e-3)
    assert plant.vc1 == pytest.approx(level * VDD, abs=1e-3)


# INPUTS

def test_missing_parameters(tmp_path):
    with pytest.raises(ParameterError):
        Plant(tmp_path / "absent.json")


def test_garbled_parameters(tmp_path):
    path = Path(tmp_path / "garbled.json")
    path.write_text("{\"corner\": \"tt\", \"bands\": [1, 2]")
    with pytest.raises(ParameterError):
        Plant(path)


@pytest.mark.parametrize("lock_offset_s", LOCK_OFFSETS)
@pytest.mark.parametrize("offset", [0.35, -0.35, -0.1, 0.001, 1, -8])
def test_place_divider(offset, lock_offset_s):
    plant = locked_plant(lock_offset_s)
    outputs = Outputs(band=0, n=24, preset=False)
    plant.place_divider(outputs, offset)
    plant.step(outputs)
    assert plant.offset_periods(24, 0) == pytest.approx(offset, abs=1e-6)
