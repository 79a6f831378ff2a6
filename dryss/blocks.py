import copy
import math
import re
import sys

import numpy as np

from . import detector, logic, measure, model, sources, spice, trim
from .decks import (ROOT, TRANSIENT_OPTIONS, BenchError, band_guesses, filter_values, oscillator_frequencies,
                    sscp_codes)
from .parameters import (PRESETS, REFERENCE_HZ, TRIM_CYCLES, TRIM_MAX, TRIM_MIN, TRIM_REFERENCE_CODE, WINDOW, Band,
                         ParameterError, Parameters)

CASES = ROOT / "tests" / "cases"


def pump_compliance(setup, vdc):
    """Largest error of either pump's current from its mid-window value across the tuning window, in percent."""
    vdd = setup.vdd
    low, high = WINDOW[0] * vdd, WINDOW[1] * vdd
    body = [setup.includes(top=False), "vvdd vdd 0 {vdd}", "vbias_en en 0 dc {vdd}", "xbias vdd_ramp 0 en nbias pbias bias",
            "vhigh high 0 dc {vdd}", "vlow low 0 dc 0", "vwindow window 0 dc 0.9",
            f"vplus plus 0 dc {vdc + 0.1:.6f}", f"vminus minus 0 dc {vdc - 0.1:.6f}", f"vcentre centre 0 dc {vdc:.6f}"]
    # Each pump drives the swept window voltage through its own ammeter.
    for name, up, down in (("up", "high", "low"), ("down", "low", "high")):
        body += [f"xhelper_{name} vdd 0 nbias high {up} {down} out_{name} helper_cp", f"vmeter_{name} out_{name} window dc 0"]
    for name, sample in (("sink", "plus"), ("source", "minus")):
        body += [f"xsscp_{name} vdd 0 nbias {sample} centre high high high low low low low out_{name} sscp",
                 f"vmeter_{name} out_{name} window dc 0"]
    # Each point is a transient from the bias's power-up, averaged once settled. An operating point or a DC sweep found
    # the sscp's cascode bias nodes in more than one state, while every transient settled in the same one.
    sweep = np.linspace(low, high, 11)
    names = [f"i(vmeter_{name})" for name in ("up", "down", "sink", "source")]
    body += ["vramp vdd_ramp 0 pwl(0 0 20n {vdd})", TRANSIENT_OPTIONS, ".control"]
    for index, level in enumerate(sweep):
        body += [f"alter vwindow dc = {level:.6f}", "tran 1n 400n 0 2n"]
        body += [f"meas tran point{index}_{name[2:-1]} avg {name} from=300n to=400n" for name in names]
        body += ["destroy all"]
    body += [".endc"]
    log = setup.simulate("pumps", "\n".join(body))
    table = {}
    for name in names:
        values = [re.search(rf"^point{index}_{name[2:-1]}\s*=\s*(\S+)", log, re.M) for index in range(len(sweep))]
        if not all(values):
            raise BenchError(f"the pump sweep did not print every point of {name}")
        table[name] = np.array([float(value[1]) for value in values])
    middle = len(sweep) // 2
    errors, currents = [], {}
    for name in names:
        current = table[name]
        if abs(current[middle]) < 1e-9:
            raise BenchError(f"the pump current {name} is {current[middle]:.3g} A at mid window")
        errors.append(np.max(abs(current / current[middle] - 1)) * 100)
        currents[name] = current[middle]
    return {"pump_error_pct": measure.worst(errors), "helper_error_pct": measure.worst(errors[:2]),
            "sscp_error_pct": measure.worst(errors[2:]),
            "helper_up_ua": abs(currents["i(vmeter_up)"]) * 1e6, "helper_down_ua": abs(currents["i(vmeter_down)"]) * 1e6,
            "sscp_sink_ua": abs(currents["i(vmeter_sink)"]) * 1e6, "sscp_source_ua": abs(currents["i(vmeter_source)"]) * 1e6}


def trim_law(setup):
    """The sscp's gain at TRIM 12 to 31 against the proportion to the code that the trim rule assumes, in codes.

    The law's slope is the least-squares fit through zero, so no single code sets it. The model then runs on the
    corner's committed parameter set with the measured law."""
    vdc = WINDOW[0] * setup.vdd + PRESETS["mid"] * (WINDOW[1] - WINDOW[0]) * setup.vdd
    gm, gains = sscp_codes(setup, vdc)
    codes = np.arange(TRIM_MIN, TRIM_MAX + 1)
    measured = np.array(gains[TRIM_MIN:TRIM_MAX + 1])
    slope = float(np.sum(measured * codes) / np.sum(codes ** 2))
    errors = measured / slope - codes
    steps = np.diff(measured) / slope
    for code, error in zip(codes, errors):
        print(f"TRIM {code:2d}: gain {measured[code - TRIM_MIN]:.4f} of code 16, {error:+.3f} codes from the law", file=sys.stderr)
    found = {"inl_lsb": float(np.max(abs(errors))), "inl_code": int(codes[np.argmax(abs(errors))]),
             "step_min_lsb": float(steps.min()), "step_max_lsb": float(steps.max()), "sscp_gm_ua_per_v": gm * 1e6}

    # MODEL WITH THE MEASURED LAW
    return found | trim_model(committed_parameters(setup.corner), gm, gains)


def committed_parameters(corner, folder=CASES):
    """The corner's committed parameter set, with the figures that the measured law is scaled by checked."""
    path = folder / f"parameters_{corner}.json"
    try:
        parameters = Parameters.load(path)
    except ParameterError as error:
        raise BenchError(f"no model on the measured trim law: {error}") from error
    if parameters.corner != corner:
        raise BenchError(f"{path} holds the {parameters.corner!r} corner, not {corner}")
    trims = [entry["trim"] for entry in parameters.detector.values()]
    if not all(isinstance(code, int) and TRIM_MIN <= code <= TRIM_MAX for code in trims):
        raise BenchError(f"{path}: the detector's trim codes {trims} are not codes {TRIM_MIN} to {TRIM_MAX}")
    scales = [parameters.sscp_gm_s, parameters.sscp_code_gain[TRIM_REFERENCE_CODE]]
    scales += [parameters.sscp_code_gain[code] for code in trims]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in scales):
        raise BenchError(f"{path}: the sscp's Gm and code gains at codes 16 and {trims} must be positive numbers")
    return parameters


def measured_law(parameters, gm, gains):
    """The set with the sscp's measured law in place of its code gains, in units of the set's gain at code 16.

    The law keeps the measured Gm at code 16, not only the ratios to it, because a leg at the wrong weight can move
    code 16 itself. The detector's records keep their gain per unit of code gain, so each moves with the law at its
    own code."""
    if len(gains) != len(parameters.sscp_code_gain) or not all(math.isfinite(gain) for gain in gains):
        raise BenchError(f"the measured law has {len(gains)} codes or a non-finite gain")
    scale = gm / parameters.sscp_gm_s * parameters.sscp_code_gain[TRIM_REFERENCE_CODE]
    law = [float(gain) * scale for gain in gains]
    fitted = copy.deepcopy(parameters)
    for entry in fitted.detector.values():
        entry["kpd_a_per_rad"] *= law[entry["trim"]] / parameters.sscp_code_gain[entry["trim"]]
    fitted.sscp_code_gain = law
    return fitted


def trim_model(parameters, gm, gains):
    """Bandwidth and peaking after trim over N = 12 to 24, as the blocks bench's model gives them, with the measured
    law. The logic's band, counts and codes come from the set's bands, which the sscp does not move."""
    swept = model.sweep(measured_law(parameters, gm, gains))
    for row in swept["rows"]:
        print(f"model, N = {row['n']:2d}: band {row['band']:2d}, M {row['m']}, TRIM {row['trim']:2d}, "
              f"{row['bandwidth_hz'] / 1e6:.3f} MHz, {row['peaking_db']:.2f} dB", file=sys.stderr)
    # An unstable loop has no bandwidth, and min() would pass over its nan, so its figures are left out and their
    # rows fail as unmeasured.
    unstable = [row["n"] for row in swept["rows"] if not math.isfinite(row["bandwidth_hz"])]
    if unstable:
        print(f"model figures not printed: the loop is unstable at N = {unstable} with the measured law", file=sys.stderr)
        return {}
    return {f"model_{name}": swept[name] for name in ("bandwidth_min_mhz", "bandwidth_max_mhz", "peaking_db")}


def lock_level(band, presets, target):
    """VCTRL at which the band's quadratic through its three measured points reaches the target, kept in the window."""
    levels = [presets[name] for name in ("a", "mid", "b")]
    curve = np.polyfit(levels, [band.f_a_hz, band.f_mid_hz, band.f_b_hz], 2)
    low, high = levels[0] - (levels[1] - levels[0]) * 0.15 / 0.35, levels[2] + (levels[2] - levels[1]) * 0.15 / 0.35
    grid = np.linspace(low, high, 2001)
    return float(grid[np.argmin(abs(np.polyval(curve, grid) - target))])


def trim_choice(entry, n_value):
    """M and TRIM that the trim rule gives for the band's counts at presets a and b, or the default codes."""
    counts = [int(frequency * TRIM_CYCLES / (n_value * REFERENCE_HZ)) for frequency in (entry.f_a_hz, entry.f_b_hz)]
    try:
        return trim.trim_rule(counts[1] - counts[0], n_value)
    except trim.TrimFailure:
        return trim.DEFAULT_M, trim.DEFAULT_TRIM


def blocks(setup):
    """What the model needs at the corner: the bands at the presets, the detector end to end at N = 12 and 24, the
    pumps and the filter. Then the model over N and the logic's cold start."""
    vdd = setup.vdd
    presets = {name: WINDOW[0] * vdd + fraction * (WINDOW[1] - WINDOW[0]) * vdd for name, fraction in PRESETS.items()}
    mids = dict(zip(range(16), oscillator_frequencies(setup, [(band, presets["mid"]) for band in range(16)], "bands",
                                                      band_guesses(setup, [presets["mid"]], "bands_coarse")[presets["mid"]])))

    # BANDS AT THE TRIM PRESETS
    # The mid-window frequency sets each run's step and length, so these points need no coarse run.
    points, timing = [], []
    for band in range(16):
        for name, scale in (("a", 0.8), ("b", 1.3)):
            points.append((band, presets[name]))
            timing.append((spice.maxstep(scale * mids[band]), 3e-9 + 16 / (scale * mids[band])))
    edges_ab = oscillator_frequencies(setup, points, "presets", timing)
    bands = [Band(code, edges_ab[2 * code], mids[code], edges_ab[2 * code + 1]) for code in range(16)]

    # PUMPS AND FILTER
    found = pump_compliance(setup, presets["mid"])
    gm, gains = sscp_codes(setup, presets["mid"])
    r, c1, c2 = filter_values(setup)
    found |= {"sscp_gm_ua_per_v": gm * 1e6, "sscp_code31_ratio": gains[31], "sscp_code12_ratio": gains[12],
              "filter_r_kohm": r / 1e3, "filter_c1_pf": c1 * 1e12, "filter_c2_pf": c2 * 1e12}

    # DETECTOR END TO END
    # Each N runs at its band, at the VCTRL that puts the ring on N times the reference and at the codes that the trim
    # rule gives there. The product beside it is the cross-check from the sscp and the hold node's slope.
    measured = {}
    for n_value in (24, 12):
        target = n_value * REFERENCE_HZ
        band = min(mids, key=lambda code: abs(mids[code] - target))
        vctrl = lock_level(bands[band], presets, target)
        m_value, trim_value = trim_choice(bands[band], n_value)
        entry = detector.measure_detector(setup, n_value, band, vctrl, m_value, trim_value)
        measured[n_value] = entry
        product = gm * gains[trim_value] * entry["sampling_slope_v_per_rad"] * m_value / n_value
        found |= {f"kpd_n{n_value}_ua_per_rad": entry["kpd_a_per_rad"] * 1e6,
                  f"kpd_product_n{n_value}_ua_per_rad": product * 1e6,
                  f"kpd_over_product_n{n_value}": entry["kpd_a_per_rad"] / product,
                  f"first_share_n{n_value}": entry["first_share"], f"second_share_n{n_value}": entry["weights"][1],
                  f"detector_m_n{n_value}": m_value,
                  f"detector_trim_n{n_value}": trim_value, f"band_n{n_value}": band, f"vctrl_n{n_value}_v": vctrl,
                  f"sampling_dvdphi_n{n_value}_v_per_rad": entry["sampling_slope_v_per_rad"],
                  f"window_n{n_value}_periods": entry["window_periods"],
                  f"detector_fit_rms_n{n_value}_pct": entry["fit_rms_c"] / abs(entry["kpd_a_per_rad"] / REFERENCE_HZ *
                                                                                entry["phase_span_rad"]) * 100}
    found["sample_delay_ps"] = measured[24]["sample_delay_s"] * 1e12

    fitted = Parameters(
        corner=setup.corner, vdd=vdd, bands=bands, sscp_gm_s=gm, sscp_code_gain=gains,
        dvdphi_v_per_rad={str(n): measured[n]["sampling_slope_v_per_rad"] for n in (12, 24)},
        detector={str(n): {name: measured[n][name] for name in ("kpd_a_per_rad", "weights", "m", "trim")} for n in (12, 24)},
        filter_r_ohm=r, filter_c1_f=c1, filter_c2_f=c2, sample_delay_s=measured[24]["sample_delay_s"],
        helper_current_a=(found["helper_up_ua"] + found["helper_down_ua"]) / 2 * 1e-6,
        window_periods={str(n): measured[n]["window_periods"] for n in (12, 24)},
        lock_offset_s=(measured[12]["lock_offset_s"] + measured[24]["lock_offset_s"]) / 2,
        source=sources.written("blocks", setup.corner, sources.SCHEMATIC))
    fitted.save(setup.folder / "parameters.json")

    # MODEL AT EVERY N
    swept = model.sweep(fitted)
    for row in swept["rows"]:
        print(f"N = {row['n']:2d}: band {row['band']:2d}, delta {row['delta']:3d}, M {row['m']}, TRIM {row['trim']:2d}, "
              f"{row['bandwidth_hz'] / 1e6:.3f} MHz, {row['peaking_db']:.2f} dB", file=sys.stderr)
    found |= {name: swept[name] for name in ("bandwidth_min_mhz", "bandwidth_max_mhz", "peaking_db")}

    # COLD START OF THE LOGIC AROUND THE MODEL
    # A cold start that never locks has no lock time, so its figure is left out and its row fails as unmeasured.
    for n_value in (12, 24):
        try:
            found[f"lock_time_n{n_value}_us"] = logic.cold_start(setup.folder / "parameters.json", n_value)
        except logic.NoLock as error:
            print(f"lock_time_n{n_value}_us not printed: the logic's cold start did not lock ({error})", file=sys.stderr)
    return found
