import dataclasses
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, model, spice, trim
from .decks import (ROOT, STEP_PS, SHUNT_OPTION, TRANSIENT_OPTIONS, BenchError, bank_states, bank_vectors,
                    bit_sources, choose_band, crossing_lead, edges, filter_values, held_sample, oscillator_frequencies,
                    tap_average, wrdata_block)
from .parameters import PRESETS, REFERENCE_HZ, WINDOW, Parameters

CLOSED_LOOP_S = 1.2e-6
OPEN_LOOP_RUNS = 5
OPEN_LOOP_PPM = 20
SETTLED_CYCLES = 40
REFERENCE_DELAY = 15e-9  # first reference edge of the open-loop runs
OPEN_START = 25e-9  # the open-loop runs read the ring from here, once its start is over
OPEN_HALF_CYCLES = 24  # ring cycles in each half of the open-loop reading, at least
KVCO_SPAN = 0.05  # chord of the band's curve about the expected lock point
FIRST_EDGE_AFTER = 10e-9  # the placement reads the first sampling edge after this
PLACEMENT_PAIRS = 2  # pairs of placement runs, the second about the first one's lock point
BENCH_N = (24, 12)  # the loop bench closes the loop at both ends of the range
# The ring's edges take about as long at 0.6 GHz as at 1.2 GHz, so the loop decks' step is set by the edges, not the
# period. At 50 steps a 0.6 GHz cycle (33 ps) the ring's period scattered by 1.15 ps rms from cycle to cycle, against
# 0.13 ps at 16.7 ps, and the closed loop at N = 12 wandered by about 3 ps (loop_closure note).
LOOP_STEP = spice.maxstep(1.2e9)


def loop_deck(setup, n_value, band, vctrl, vdc, reference_delay, stop, closed, name, m_value, trim_value, states=(),
              extra=()):
    """The whole core at one set of codes, started from VCTRL, VDC and the bank's state, with the pumps on only when
    closed."""
    vdd = setup.vdd
    frequency = n_value * REFERENCE_HZ
    step = min(spice.maxstep(frequency), LOOP_STEP)
    half = 0.5 / REFERENCE_HZ
    body = [setup.includes(), "vvdd vdd 0 {vdd}",
            f"vrefsource refsource 0 pulse(0 {{vdd}} {reference_delay:.6e} 200p 200p {half - 200e-12:.6e} {1 / REFERENCE_HZ:.6e})",
            "rref refsource ref 50",
            "ven_bias en_bias 0 dc {vdd}", "ven_helper en_helper 0 dc 0", "ven_dcc en_dcc 0 dc {vdd}",
            "vpreset preset 0 dc 0", "vpsel1 psel1 0 dc 0", "vpsel0 psel0 0 dc 0",
            # The run starts from the operating point, where the ring bias's filter already sits at its settled value.
            "vbypass bypass 0 dc 0",
            # Enables get real edges, as the logic will drive them.
            "vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)",
            ("ven_sscp en_sscp 0 pwl(0 0 4n 0 4.1n {vdd})" if closed else "ven_sscp en_sscp 0 dc 0")]
    body += bit_sources("band", band, 4, vdd) + bit_sources("n", n_value, 5, vdd)
    body += bit_sources("m", m_value, 3, vdd) + bit_sources("trim", trim_value, 5, vdd)
    body += ["xdut vdd 0 ref en_bias en_sscp en_helper en_dcc bypass rst preset psel1 psel0 band3 band2 band1 band0 "
             "n4 n3 n2 n1 n0 m2 m1 m0 trim4 trim3 trim2 trim1 trim0 spine_far div inwin dryss"]
    # With the pumps off, VCTRL is held by a source. The disabled sscp's dump buffer has its gate on VCTRL, and its
    # source follows VS as the open-loop phase slips, which left VCTRL up to 0.2 mV high and the ring about 100 ppm
    # fast for tens of nanoseconds (ring_start note).
    if not closed:
        body.append(f"vhold xdut.vctrl 0 dc {vctrl:.6f}")
    body += [(f".ic v(xdut.vctrl)={vctrl:.6f} " if closed else ".ic ") + f"v(xdut.xfilter.nc1)={vctrl:.6f}"
             + (f" v(xdut.vdc)={vdc:.6f}" if vdc else ""),
             setup.ring_start("xdut.", vdc), *states, TRANSIENT_OPTIONS, SHUNT_OPTION, f".tran {step:.4e} {stop:.4e} 0 {step:.4e}",
             ".control", *spice.run_in_parts(stop, 10 if closed else 1), "rusage all"]
    vectors = ["v(xdut.ck)", "v(xdut.sclk)", "v(xdut.tap)", "v(xdut.vdc)", setup.held, "v(xdut.vctrl)", "v(spine_far)", "i(vvdd)",
               "v(xdut.pulse)"]
    if "pfd" not in setup.behavioural:
        vectors += ["v(div)", "v(xdut.xpfd.refq)"]
    vectors += list(extra)
    body += wrdata_block(f"{name}.txt", vectors) + [".endc"]
    setup.simulate(name, "\n".join(body), initial_conditions=True)
    return measure.read_wrdata(setup.folder / f"{name}.txt", ["time"] + vectors)


def open_loop_frequency(setup, table, windows):
    """Frequency over two whole reference periods, and the drift from the first to the second in ppm.

    Each window holds one reference edge at the same place, because every sampling edge moves the ring briefly."""
    rising = edges(table, "v(xdut.ck)", setup.vdd)
    begin, middle, end = windows
    whole, first, second = (measure.frequency(rising[(rising >= a) & (rising <= b)])
                            for a, b in ((begin, end), (begin, middle), (middle, end)))
    return whole, (second - first) / whole * 1e6


def trim_codes(setup, band, n_value, target):
    """M and TRIM as the logic's trim sets them: 256-cycle counts of DIV at presets a and b, then the trim rule."""
    vdd = setup.vdd
    levels = [WINDOW[0] * vdd + PRESETS[name] * (WINDOW[1] - WINDOW[0]) * vdd for name in ("a", "b")]
    # The presets lie far from the target with a wide band, so the runs are sized for 0.6 to 1.6 times it.
    step, stop = spice.maxstep(1.6 * target), 3e-9 + 28 / target
    low, high = oscillator_frequencies(setup, [(band, level) for level in levels], "trim", (step, stop), divider="whole")
    counts = [int(256 * frequency / (n_value * REFERENCE_HZ)) for frequency in (low, high)]
    try:
        m_value, trim_value = trim.trim_rule(counts[1] - counts[0], n_value)
    except trim.TrimFailure as error:
        raise BenchError(f"the trim fails at band {band}: counts {counts[0]} and {counts[1]} ({error})") from error
    chord = (high - low) / (levels[1] - levels[0])
    return m_value, trim_value, {"trim_delta": counts[1] - counts[0], "kvco_chord_mhz_per_v": chord / 1e6}, \
        list(zip(levels, (low, high)))


def band_level(points, target, vdd):
    """VCTRL where the quadratic through the band's measured points reaches the target, the root inside the window
    nearest its middle."""
    levels, frequencies = zip(*sorted(points))
    curve = np.polyfit(levels, frequencies, 2)
    roots = [root.real for root in np.roots(curve - np.array([0.0, 0.0, target])) if abs(root.imag) < 1e-9]
    inside = [root for root in roots if WINDOW[0] * vdd <= root <= WINDOW[1] * vdd]
    if not inside:
        raise BenchError(f"the band's curve does not reach {target / 1e9:.4f} GHz inside the tuning window")
    return float(min(inside, key=lambda root: abs(root - PRESETS["mid"] * vdd)))


def local_kvco(setup, band, level, target):
    """Kvco as the chord of the band's curve over KVCO_SPAN about a level, on the vco with its loads."""
    step, stop = spice.maxstep(1.3 * target), 3e-9 + 24 / target
    low, high = oscillator_frequencies(setup, [(band, level - KVCO_SPAN / 2), (band, level + KVCO_SPAN / 2)],
                                       "kvco_local", (step, stop))
    return (high - low) / KVCO_SPAN


def open_windows(n_value):
    """Start, middle and end of the open-loop reading: two halves of whole reference periods, each holding at least
    OPEN_HALF_CYCLES ring cycles, so that one reading resolves about 10 ppm at either end of the range."""
    half = math.ceil(OPEN_HALF_CYCLES / n_value) / REFERENCE_HZ
    return OPEN_START, OPEN_START + half, OPEN_START + 2 * half


def loop(setup, n_value):
    target = n_value * REFERENCE_HZ
    vdd = setup.vdd
    band, _, mids = choose_band(setup, target, vdd)
    m_value, trim_value, trimmed, preset_points = trim_codes(setup, band, n_value, target)
    # The quadratic through presets a, mid and b misses the slope near the lock point by up to about 12% (1058 against
    # 930 MHz/V at tt, N = 12), so Kvco is measured again about the level where that quadratic reaches the target.
    level = band_level(preset_points + [(PRESETS["mid"] * vdd, mids[band])], target, vdd)
    kvco = local_kvco(setup, band, level, target)
    if kvco <= 0:
        raise BenchError(f"the oscillator's gain at band {band} is {kvco / 1e6:.1f} MHz/V, not positive")

    # OPEN LOOP
    # The first run gives the bank's state and VDC to every later run. Each run reads the ring once its start is over
    # (ring_start note). Each correction takes Kvco from the band's measured curve, because a secant between runs a
    # fraction of a millivolt apart reads the runs' scatter, not the ring. The corrections go on until the ring is
    # within 20 ppm, because the tail of a larger offset outlasts the closed run.
    vctrl, vdc, states, history = level, None, [], []
    windows = open_windows(n_value)
    for attempt in range(OPEN_LOOP_RUNS):
        table = loop_deck(setup, n_value, band, vctrl, vdc, REFERENCE_DELAY, windows[-1], False, f"open{attempt}",
                          m_value, trim_value, states, () if states else bank_vectors(band, "xdut."))
        frequency, drift = open_loop_frequency(setup, table, windows)
        print(f"{setup.corner}, N = {n_value}: open{attempt} at VCTRL {vctrl:.5f} V, "
              f"{(frequency - target) / target * 1e6:+.1f} ppm, drift {drift:+.1f} ppm between its two halves",
              file=sys.stderr)
        history.append((vctrl, frequency))
        vdc = tap_average(table, windows[0])
        if not states:
            states = bank_states(table, band, windows[1], windows[2], "xdut.")
        if abs(frequency - target) / target < OPEN_LOOP_PPM * 1e-6 or attempt == OPEN_LOOP_RUNS - 1:
            break
        vctrl += (target - frequency) / kvco
        if not WINDOW[0] * vdd <= vctrl <= WINDOW[1] * vdd:
            raise BenchError(f"band {band} needs VCTRL = {vctrl:.3f} V, outside the tuning window")
    residual_ppm = (history[-1][1] - target) / target * 1e6

    # REFERENCE PLACED ON THE LOCK POINT, THEN STEPPED
    # The held sample moves more slowly with phase than the tap, so its own slope comes from pairs of short runs, the
    # first sampling edge at a placement and 20 ps after it. The first pair starts on the tap's crossing of VDC, which
    # missed the lock point by 27 ps at ss with the wide ring, where the held sample is no longer linear in phase. A
    # second pair at the first pair's lock point gives the slope over the step itself.
    start = FIRST_EDGE_AFTER
    lock_delay = REFERENCE_DELAY + crossing_lead(setup, table, vdc, target, start)
    for pair in range(PLACEMENT_PAIRS):
        placed = [loop_deck(setup, n_value, band, vctrl, vdc, lock_delay + shift, lock_delay + 2e-9, False,
                            f"place{2 * pair + index}", m_value, trim_value, states)
                  for index, shift in enumerate((0.0, STEP_PS * 1e-12))]
        held = [held_sample(setup, run, start) for run in placed]
        slope = (held[1] - held[0]) / (STEP_PS * 1e-12)
        if slope <= 0:
            raise BenchError(f"the held sample falls as the reference moves later ({slope * 1e-12 * 1e3:.3f} mV/ps)")
        print(f"{setup.corner}, N = {n_value}: placement {pair}: held sample {(held[0] - vdc) * 1e3:+.2f} mV from VDC, "
              f"{slope * 1e-12 * 1e3:.3f} mV/ps", file=sys.stderr)
        lock_delay -= (held[0] - vdc) / slope

    # CLOSED LOOP
    stop = 15e-9 + CLOSED_LOOP_S
    table = loop_deck(setup, n_value, band, vctrl, vdc, lock_delay + STEP_PS * 1e-12, stop, True, "closed", m_value,
                      trim_value, states)
    applied = (held_sample(setup, table, start) - vdc) / slope
    found = figures(setup, table, target, stop)
    # The run's own frequency offset at its start: VCTRL at the start against where the loop settles it.
    settled_vctrl = cycle_average(table, "v(xdut.vctrl)", stop - SETTLED_CYCLES / REFERENCE_HZ, stop)
    start_ppm = (vctrl - settled_vctrl) * kvco / target * 1e6

    # MODEL FROM THE SAME FIRST ERROR AND START
    # The detector's gain and weights are the blocks bench's, measured end to end at this corner and committed with
    # the parameters, scaled to this run's M and TRIM. The filter, the local Kvco and the delay from the sample to the
    # pump come from this run's own decks.
    parameters = Parameters.load(ROOT / "tests" / "cases" / f"parameters_{setup.corner}.json")
    kpd = model.detector_gain(parameters, n_value, m_value, trim_value)
    resistance, c1, c2 = filter_values(setup)
    errors = sampled_errors(setup, table, target, stop)
    sampled_loop = model.SampledLoop(
        kpd=kpd, kvco_hz_per_v=kvco, resistance=resistance, c1=c1, c2=c2,
        delay_s=pulse_delay(setup, table, stop) + 0.5 * m_value / target, reference_hz=REFERENCE_HZ, ring_hz=target,
        weights=parameters.weights(n_value))
    # The transistor loop settles several ps from the placement where the held sample equals VDC, which the linear model
    # cannot have. So the model starts from the closed run's first error against where that run settles, and the gap
    # is a share of that error. Its first error is minus the step it is given.
    first_error = errors[0] - np.mean(errors[-model.ALIGN_SAMPLES:])
    predicted = sampled_loop.step(-first_error, start_ppm, len(errors))
    np.savetxt(setup.folder / "model_phase_error_ps.txt", predicted * 1e12, fmt="%.4f")
    found["step_error_pct"] = model.step_error_pct(predicted, errors, first_error)
    found["first_error_ps"] = first_error * 1e12
    return found | {
        "step_applied_ps": applied * 1e12, "held_slope_mv_per_ps": slope * 1e-12 * 1e3,
        "kpd_ua_per_rad": kpd * 1e6, "first_share": parameters.weights(n_value)[0], "band": band, "kvco_mhz_per_v": kvco / 1e6, "vctrl_v": vctrl,
        "open_loop_residual_ppm": residual_ppm, "open_loop_drift_ppm": drift, "closed_start_ppm": start_ppm,
        "open_loop_runs": len(history),
        "m": m_value, "trim": trim_value} | trimmed


UNITS = ("mhz_per_v", "ua_per_rad", "mv_per_ps", "ps", "ppm", "pct", "dbc", "mw", "v")


def named_for(name, n_value):
    """A figure's name at N: N = 12 carries n12 before the unit, every other N keeps the specification's names, which
    are N = 24's."""
    if n_value not in BENCH_N[1:]:
        return name
    unit = next((unit for unit in UNITS if name.endswith("_" + unit)), None)
    return f"{name[:-len(unit) - 1]}_n{n_value}_{unit}" if unit else f"{name}_n{n_value}"


def loop_bench(setup):
    """The closed loop at N = 24 and 12 side by side, each in a run folder of its own."""
    setups = {n_value: setup if n_value == BENCH_N[0] else
              dataclasses.replace(setup, folder=setup.folder / f"n{n_value}", tag=f", N = {n_value}", log=[])
              for n_value in BENCH_N}
    with ThreadPoolExecutor(len(setups)) as pool:
        runs = {n_value: pool.submit(loop, each, n_value) for n_value, each in setups.items()}
        found = {n_value: run.result() for n_value, run in runs.items()}
    for n_value, each in setups.items():
        if each is not setup:
            setup.log += each.log
    return {named_for(name, n_value): value for n_value in BENCH_N for name, value in found[n_value].items()}


def standalone(setup, n_value):
    """One N, as make loop runs it, with the figures named as the loop bench names them."""
    return {named_for(name, n_value): value for name, value in loop(setup, n_value).items()}


def cycle_average(table, vector, begin, end):
    """Mean of a vector over [begin, end], by the trapezoid rule."""
    time = table["time"]
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise BenchError(f"{vector} has fewer than two points between {begin:.4e} and {end:.4e} s")
    return float(np.trapezoid(table[vector][inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def sampled_errors(setup, table, target, stop):
    """Phase error at every sampling edge of the closed run, output edge minus reference edge."""
    rising = edges(table, "v(xdut.ck)", setup.vdd)
    sampling = edges(table, "v(xdut.sclk)", setup.vdd)
    return measure.phase_errors(sampling[(sampling > 15e-9) & (sampling < stop - 1 / target)], rising, 1 / target)


def pulse_delay(setup, table, stop):
    """Median time from a sampling edge to the start of the pump's conduction in the closed run."""
    sampling = edges(table, "v(xdut.sclk)", setup.vdd)
    pulses = edges(table, "v(xdut.pulse)", setup.vdd)
    delays = [pulses[pulses > edge][0] - edge for edge in sampling if edge > 15e-9 and len(pulses[pulses > edge])]
    if not delays:
        raise BenchError("the closed run shows no PULSE after a sampling edge")
    return float(np.median(delays))


def figures(setup, table, target, stop):
    vdd = setup.vdd
    settled = stop - SETTLED_CYCLES / REFERENCE_HZ
    rising = edges(table, "v(xdut.ck)", vdd)
    sampling = edges(table, "v(xdut.sclk)", vdd)
    window = rising[rising >= settled]
    errors = measure.phase_errors(sampling[sampling >= settled + 1 / target], rising, 1 / target)
    time, current = table["time"], table["i(vvdd)"]
    last = time >= settled
    power = -vdd * np.trapezoid(current[last], time[last]) / (time[last][-1] - time[last][0])
    found = {}
    if not {"pfd", "divider"} & setup.behavioural:
        # The lock-point offset e0: DIV against the pfd's replica of the reference, wrapped to a ring period.
        refq = edges(table, "v(xdut.xpfd.refq)", vdd)
        divided = edges(table, "v(div)", vdd)
        # Manual mode never ran the helper loop, so DIV may sit whole ring periods away from REFQ.
        refq = refq[refq >= settled]
        nearest = divided[np.clip(np.searchsorted(divided, refq), 0, len(divided) - 1)]
        offset = np.mod(nearest - refq + 0.5 / target, 1 / target) - 0.5 / target
        found["lock_offset_ps"] = float(np.mean(offset)) * 1e12
    all_errors = sampled_errors(setup, table, target, stop)
    np.savetxt(setup.folder / "phase_error_ps.txt", all_errors * 1e12, fmt="%.4f")
    return {
        "phase_pp_ps": measure.peak_to_peak(errors) * 1e12,
        "frequency_error_ppm": abs(measure.frequency_error_ppm(window, target)),
        "spur_dbc": measure.spur_dbc(window, REFERENCE_HZ),
        "power_mw": power * 1e3,
        "phase_first_ps": all_errors[0] * 1e12,
    } | found


def verdict(found, corner_name, n_value=BENCH_N[0], bench="loop"):
    """Lines that hold a standalone run's figures to the rows at that corner: the specification's, and the project's
    own rows at N = 12."""
    rows = [row for path in ("signoff/dryss.limits.toml", "signoff/dryss.toml")
            for row in tomllib.loads((ROOT / path).read_text()).get("spec", [])]
    lock_rows = (named_for("lock", n_value), named_for("lock_frequency", n_value))
    lines = [] if n_value in BENCH_N else [f"N = {n_value}: the rows below are N = 24's, held here to this run's figures"]
    met = {}
    at_twelve = n_value in BENCH_N[1:]
    for row in rows:
        owner, _, figure = row["figure"].partition(".")
        if owner != bench or row.get("stretch") or corner_name not in row.get("corners", [corner_name]):
            continue
        if any(f"_n{other}" in figure for other in BENCH_N[1:]) != at_twelve:
            continue
        value = found.get(figure)
        bounds = " and ".join(f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row)
        if value is None:
            lines.append(f"{row['name']:24s} not measured by this run ({bounds})")
            continue
        met[row["name"]] = row.get("min", -math.inf) <= value <= row.get("max", math.inf)
        lines.append(f"{row['name']:24s} {value:10.4g} {row.get('unit', ''):4s} {bounds:14s} {'met' if met[row['name']] else 'MISSED'}")
    if not set(lock_rows) <= met.keys():
        lines.append(f"locked at {corner_name}, N = {n_value}: no, the rows {' and '.join(lock_rows)} were not measured")
    else:
        locked = all(met[name] for name in lock_rows)
        lines.append(f"locked at {corner_name}, N = {n_value}: {'yes' if locked else 'no'}, by the rows {' and '.join(lock_rows)}")
    return lines
