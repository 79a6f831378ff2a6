import json
import math
from pathlib import Path

import numpy as np
import pytest

from dryss import model, trim
from dryss.model import ModelError, SampledLoop, filter_impedance, step_error_pct
from dryss.parameters import Band, ParameterError, Parameters

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "tests" / "cases" / "parameters_tt.json"

# HAND-WORKED LOOP
# Kpd = 0.3 uA/rad, Kvco = 480 MHz/V, R = 8 kOhm, C1 = 120 pF, C2 = 0.
# K = Kpd x 2 pi Kvco = 904.8 A/(V s); wn^2 = K / C1, so wn = 2.746e6 rad/s (437 kHz);
# zeta = wn R C1 / 2 = 1.318; w3dB = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)) = 2 pi x 1.315 MHz;
# the peak sits at w^2 = wn^2 (sqrt(1 + 8 zeta^2) - 1) / (4 zeta^2), 280 kHz, and |H| there is 0.806 dB.
KPD = 0.3e-6
KVCO = 480e6
RESISTANCE = 8e3
C1 = 120e-12


def hand_loop():
    gain = KPD * 2 * math.pi * KVCO
    natural = math.sqrt(gain / C1)
    damping = natural * RESISTANCE * C1 / 2
    return natural, damping


def hand_response(frequencies):
    natural, damping = hand_loop()
    s = 2j * math.pi * np.asarray(frequencies)
    return (2 * damping * natural * s + natural**2) / (s**2 + 2 * damping * natural * s + natural**2)


def fast_loop(reference_hz=5e9, c2=0.0, delay_s=0.0):
    return SampledLoop(kpd=KPD, kvco_hz_per_v=KVCO, resistance=RESISTANCE, c1=C1, c2=c2, delay_s=delay_s,
                       reference_hz=reference_hz, ring_hz=1.2e9)


def test_hand_figures():
    natural, damping = hand_loop()
    assert natural / (2 * math.pi) == pytest.approx(437e3, rel=2e-3)
    assert damping == pytest.approx(1.318, rel=1e-3)


def test_continuous_limit_bandwidth_and_peaking():
    natural, damping = hand_loop()
    spread = 1 + 2 * damping**2
    bandwidth = natural * math.sqrt(spread + math.sqrt(spread**2 + 1)) / (2 * math.pi)
    peak = natural * math.sqrt((math.sqrt(1 + 8 * damping**2) - 1) / (4 * damping**2)) / (2 * math.pi)
    peaking = 20 * math.log10(abs(hand_response([peak])[0]))
    assert bandwidth == pytest.approx(1.315e6, rel=2e-3)
    assert peaking == pytest.approx(0.806, abs=0.01)

    found_bandwidth, found_peaking = fast_loop().bandwidth_and_peaking()
    assert found_bandwidth == pytest.approx(bandwidth, rel=5e-3)
    assert found_peaking == pytest.approx(peaking, abs=0.01)


def test_continuous_limit_transfer():
    frequencies = np.geomspace(1e4, 2e7, 40)
    found = fast_loop().response(frequencies)
    assert np.allclose(np.abs(found), np.abs(hand_response(frequencies)), rtol=5e-3)


def test_c2_pole_and_delay_lower_the_margin():
    plain_bandwidth, plain_peaking = fast_loop().bandwidth_and_peaking()
    bandwidth, peaking = fast_loop(reference_hz=50e6, c2=2e-12, delay_s=3e-9).bandwidth_and_peaking()
    assert peaking > plain_peaking
    assert bandwidth == pytest.approx(plain_bandwidth, rel=0.3)


def test_filter_impedance_limits():
    # Below the zero it is 1 / (s (C1 + C2)); between zero and pole it is about R.
    assert abs(filter_impedance(RESISTANCE, C1, 2e-12, 2j * math.pi * 1e3)) == pytest.approx(
        1 / (2 * math.pi * 1e3 * 122e-12), rel=1e-3)
    assert abs(filter_impedance(RESISTANCE, C1, 2e-12, 2j * math.pi * 1.3e6)) == pytest.approx(RESISTANCE, rel=0.03)


def test_unstable_loop_reported():
    loop = fast_loop(reference_hz=50e6, c2=2e-12, delay_s=3e-9)
    loop.kpd *= 200
    assert not loop.stable()
    bandwidth, peaking = loop.bandwidth_and_peaking()
    assert math.isnan(bandwidth) and peaking == math.inf


# STEP RESPONSE

def hand_step_error(step_s, times):
    """Output edge minus reference edge after the reference moves step_s later: -step x (p1 e^p1t - p2 e^p2t)/(p1 - p2)."""
    natural, damping = hand_loop()
    root = math.sqrt(damping**2 - 1)
    first, second = -natural * (damping - root), -natural * (damping + root)
    return -step_s * (first * np.exp(first * times) - second * np.exp(second * times)) / (first - second)


def test_step_matches_hand_loop():
    loop = fast_loop(reference_hz=2e9)
    cycles = 4000
    errors = loop.step(20e-12, 0.0, cycles)
    times = np.arange(cycles) / loop.reference_hz
    assert errors[0] == pytest.approx(-20e-12)
    assert np.max(np.abs(errors - hand_step_error(20e-12, times))) < 0.01 * 20e-12


def test_step_sign():
    loop = fast_loop(reference_hz=50e6, c2=2e-12, delay_s=3e-9)
    later = loop.step(20e-12, 0.0, 100)
    assert later[0] == pytest.approx(-20e-12)
    assert abs(later[-1]) < 0.05 * 20e-12
    assert np.all(later[:10] < 0)
    earlier = loop.step(-20e-12, 0.0, 100)
    assert np.allclose(earlier, -later)


def test_fast_ring_leads():
    # A ring that starts fast puts its edges ahead of the reference, a negative error.
    loop = fast_loop(reference_hz=50e6, c2=2e-12, delay_s=3e-9)
    errors = loop.step(0.0, 100.0, 200)
    assert errors[0] == 0
    assert errors[1] == pytest.approx(-100e-6 / 50e6, rel=0.05)
    assert abs(errors[-1]) < 0.02 * abs(np.min(errors))


# DETECTOR WEIGHTS

def test_weights_delay_the_correction():
    # With every weight on the previous sample, the first pulse after the step carries nothing.
    plain = fast_loop(reference_hz=50e6, c2=2e-12, delay_s=3e-9)
    late = SampledLoop(**(vars(plain) | {"weights": (0.0, 1.0)}))
    assert late.step(20e-12, 0.0, 3)[1] == pytest.approx(-20e-12, rel=1e-9)
    shared = SampledLoop(**(vars(plain) | {"weights": (0.3, 0.7)}))
    scaled = SampledLoop(**(vars(plain) | {"kpd": 0.3 * KPD}))
    assert shared.step(20e-12, 0.0, 2)[1] == pytest.approx(scaled.step(20e-12, 0.0, 2)[1], rel=1e-9)


def test_single_weight_is_the_plain_loop():
    plain = fast_loop(reference_hz=50e6, c2=2e-12, delay_s=3e-9)
    single = SampledLoop(**(vars(plain) | {"weights": (1.0,)}))
    padded = SampledLoop(**(vars(plain) | {"weights": (1.0, 0.0, 0.0)}))
    assert np.allclose(single.step(20e-12, 30.0, 50), plain.step(20e-12, 30.0, 50))
    assert np.allclose(padded.step(20e-12, 30.0, 50), plain.step(20e-12, 30.0, 50), rtol=1e-9, atol=1e-20)
    assert padded.bandwidth_and_peaking() == pytest.approx(plain.bandwidth_and_peaking(), rel=1e-6)


def test_delayed_weights_add_peaking():
    plain = SampledLoop(**(vars(fast_loop(reference_hz=50e6, c2=2e-12, delay_s=3e-9)) | {"kpd": 1e-6}))
    late = SampledLoop(**(vars(plain) | {"weights": (0.1, 0.5, 0.4)}))
    assert late.bandwidth_and_peaking()[1] > plain.bandwidth_and_peaking()[1]
    assert abs(late.step(20e-12, 0.0, 400)[-1]) < 0.02 * 20e-12


def test_weights_not_summing_to_one_fail():
    with pytest.raises(ModelError):
        SampledLoop(**(vars(fast_loop(reference_hz=50e6)) | {"weights": (0.5, 0.4)})).closed()


def test_step_error_pct():
    model_errors = np.linspace(-20e-12, 0, 50)
    # The transistor run settles 70 ps off and strays 2 ps at sample 5.
    transistor = model_errors + 70e-12
    transistor[5] += 2e-12
    assert step_error_pct(model_errors, transistor, 20e-12) == pytest.approx(10.0)
    assert step_error_pct(transistor - 70e-12, model_errors, 20e-12) == pytest.approx(10.0)


def test_step_error_pct_refuses_bad_runs():
    with pytest.raises(ModelError):
        step_error_pct(np.zeros(50), np.zeros(49), 20e-12)
    with pytest.raises(ModelError):
        step_error_pct(np.zeros(50), np.full(50, np.nan), 20e-12)
    with pytest.raises(ModelError):
        step_error_pct(np.zeros(50), np.zeros(50), 0.0)


# LOGIC'S CHOICES

def test_loop_at_uses_trim_rule():
    parameters = Parameters.load(TYPICAL)
    for n_value in (12, 24):
        found = model.loop_at(parameters, n_value)
        assert (found["m"], found["trim"]) == trim.trim_rule(found["delta"], n_value)
        assert found["kvco_hz_per_v"] > 0 and found["bandwidth_hz"] > 0


def test_retry_steps_toward_target():
    # Without a mid count, counts 270 and 330 put the window's bottom at 270 - 3/14 x 60 = 257.1, above 256: the band
    # is too fast.
    assert model.retry_step(270, 330) == 1
    assert model.retry_step(268, 328) == 0
    # Counts 190 and 242 put the top at 242 + 3/14 x 52 = 253.1, below 256: the band is too slow.
    assert model.retry_step(190, 242) == -1
    assert model.retry_step(200, 250) == 0


def test_window_edges_on_the_parabola():
    # Counts 327 and 575 at presets a and b and 124 at mid (496 on 256 cycles): the parabola puts the bottom at
    # (170 x 327 - 102 x 496 + 30 x 575) / 98 = 227.0, under the line's 327 - 3/14 x 248 = 273.9.
    bottom, top = model.window_edges(327, 575, 124)
    assert float(bottom) == pytest.approx(227.02, abs=0.01)
    assert model.retry_step(327, 575, 124) == 0
    assert model.retry_step(327, 575) == 1
    # A mid count of 116 (464) raises the parabola's bottom to 260.3, above 256.
    assert float(model.window_edges(327, 575, 116)[0]) == pytest.approx(260.33, abs=0.01)
    assert model.retry_step(327, 575, 116) == 1


def test_window_edges_take_the_wider_fit():
    # Counts 327, 124 and 575 put the parabola's top at 581.3 and the line's at 575 + 3/14 x 248 = 628.1.
    assert float(model.window_edges(327, 575, 124)[1]) == pytest.approx(628.14, abs=0.01)
    # Counts 217, 60 (240) and 253 put the parabola's top at 255.5 and the line's at 260.7, so no step.
    assert float(model.window_edges(217, 253, 60)[1]) == pytest.approx(260.71, abs=0.01)
    assert model.retry_step(217, 253, 60) == 0
    # Counts 190, 55 (220) and 242 put both under 256, at 249.0 and 253.1.
    assert model.retry_step(190, 242, 55) == -1


# PARAMETER FILES

def test_missing_parameter_file(tmp_path):
    with pytest.raises(ParameterError):
        Parameters.load(tmp_path / "none.json")
    assert model.main(["--n", "12", "--parameters", str(tmp_path / "none.json")]) != 0


def test_garbled_parameter_file(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "vdd": ')
    with pytest.raises(ParameterError):
        Parameters.load(garbled)
    short = tmp_path / "short.json"
    data = json.loads(TYPICAL.read_text())
    data["bands"] = data["bands"][:15]
    short.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        Parameters.load(short)
    assert model.main(["--n", "12", "--parameters", str(garbled)]) != 0


# MEASURED DETECTOR

def test_detector_gain_scales_the_measured_charge():
    data = json.loads(TYPICAL.read_text())
    data["sscp_code_gain"] = [code / 16 for code in range(32)]
    data["detector"] = {"12": {"kpd_a_per_rad": 1.2e-6, "weights": [0.2, 0.8], "m": 4, "trim": 16},
                        "24": {"kpd_a_per_rad": 0.8e-6, "weights": [0.4, 0.6], "m": 2, "trim": 16}}
    parameters = Parameters(**(data | {"bands": [Band(**band) for band in data["bands"]]}))
    # 0.3 uA/rad per unit at N = 12 and 0.4 at 24, so 0.35 at 18; TRIM 8 is half of code 16.
    assert model.detector_gain(parameters, 18, 3, 8) == pytest.approx(0.35e-6 * 0.5 * 3)
    assert parameters.weights(18) == pytest.approx((0.3, 0.7))
    assert model.sampled_loop(parameters, 24, 0, 2, 16).weights == pytest.approx((0.4, 0.6))
