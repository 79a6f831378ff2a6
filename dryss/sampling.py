import numpy as np

from . import measure, spice, timing, trim
from .decks import (STEP_PS, BenchError, bit_sources, choose_band, crossing_lead, edges, held_sample, oscillator_deck,
                    oscillator_frequencies, tap_average, window_delay, wrdata_block)
from .parameters import PRESETS, REFERENCE_HZ


def sampling_deck(setup, n_value, band, vctrl, reset_release, name, reference_delay=15e-9):
    """The vco, sampler and divider with their loads, free-running against the reference."""
    vdd = setup.vdd
    frequency = n_value * REFERENCE_HZ
    step = spice.maxstep(frequency)
    half = 0.5 / REFERENCE_HZ
    # PULSE runs at the longest conduction the trim rule allows at this N.
    body = oscillator_deck(setup, n_value, trim.M_CAP[n_value])
    body = [line for line in body if not line.startswith(("vref ", "vrst ", "vctrl ", "vband"))]
    body += bit_sources("band", band, 4, vdd)
    body += [f"vctrl vctrl 0 dc {vctrl:.6f}",
             f"vrefsource refsource 0 pulse(0 {{vdd}} {reference_delay:.6e} 200p 200p {half - 200e-12:.6e} "
             f"{1 / REFERENCE_HZ:.6e})",
             "rref refsource ref 50", f"vrst rst 0 pwl(0 {{vdd}} {reset_release:.4e} {{vdd}} {reset_release + 1e-10:.4e} 0)",
             f".tran {step:.4e} 90n 0 {step:.4e}", ".control", "run"]
    vectors = ["v(ck)", "v(tap)", "v(sclk)", "v(pulse)", "v(div)", "v(xpfd.win_source)", "v(xpfd.win_delayed)",
               "v(xpfd.refq)", "v(xdivider.r)", "v(xdivider.tapi)"]
    body += wrdata_block(f"{name}.txt", vectors) + [".endc"]
    setup.simulate(name, "\n".join(body))
    return measure.read_wrdata(setup.folder / f"{name}.txt", ["time"] + vectors)


def sampling(setup, n_value, band, vctrl, lead, reference_delay):
    """dV/dphi of the tap, the pump's conduction in ring cycles, PULSE's margin to the tracking phase, the lock-point
    offset e0 and the margins of DIV's retiming flip-flop."""
    vdd = setup.vdd
    target = n_value * REFERENCE_HZ
    margins, cycles, slopes, windows, delays, offsets, setups, holds = [], [], [], [], [], [], [], []
    for phase, release in enumerate((2e-9, 2e-9 + 0.37 * n_value / target)):
        table = sampling_deck(setup, n_value, band, vctrl, release, f"sampling_n{n_value}_{phase}", reference_delay)
        time = table["time"]
        ring = measure.frequency(edges(table, "v(ck)", vdd)[5:])
        windows.append(window_delay(setup, table, ring) * ring)
        settled = time > 15e-9
        tap = table["v(tap)"]
        middle = (tap[settled].max() + tap[settled].min()) / 2

        # e0 as the loop would show it with the tap's average crossing where the sampler holds it in lock
        sampling_edges = edges(table, "v(sclk)", vdd)
        crossings = measure.crossings(time, tap, tap_average(table, 15e-9, ""), "rise")
        offsets.append(timing.lock_offset(sampling_edges[sampling_edges > 15e-9], crossings, edges(table, "v(xpfd.refq)", vdd),
                                          edges(table, "v(div)", vdd), 1 / ring, lead))
        windows_r = timing.unclean_windows(time[settled], table["v(xdivider.r)"][settled], vdd)
        margin = timing.retiming_margin(edges(table, "v(xdivider.tapi)", vdd), windows_r, 1 / ring)
        setups.append(margin[0])
        holds.append(margin[1])
        for crossing in measure.crossings(time, tap, middle, "rise")[-20:]:
            around = (time > crossing - 0.03 / ring) & (time < crossing + 0.03 / ring)
            slopes.append(np.polyfit(time[around], tap[around], 1)[0] / (2 * np.pi * ring))
        sclk_rise, sclk_fall = edges(table, "v(sclk)", vdd), edges(table, "v(sclk)", vdd, "fall")
        pulse_rise, pulse_fall = edges(table, "v(pulse)", vdd), edges(table, "v(pulse)", vdd, "fall")
        pulse_rise, pulse_fall = pulse_rise[pulse_rise > 20e-9], pulse_fall[pulse_fall > 20e-9]
        if len(pulse_rise) < 2 or len(pulse_fall) < 2:
            raise BenchError(f"PULSE gave {len(pulse_rise)} rising edges at N = {n_value}")
        for rise in pulse_rise:
            after = sclk_rise[sclk_rise <= rise]
            falls = sclk_fall[sclk_fall > rise]
            ends = pulse_fall[pulse_fall > rise]
            if not len(after) or not len(falls) or not len(ends):
                continue
            margins += [rise - after[-1], falls[0] - ends[0]]
            delays.append(rise - after[-1])
            cycles.append((ends[0] - rise) * ring)
    # The run is not locked, so a sampling edge can fall on the tap's falling edge that retimes it and one pulse comes
    # out a ring cycle short. The median is the width in lock; the shortest is printed beside it.
    return {f"dvdphi_n{n_value}_v_per_rad": float(np.mean(slopes)), f"pulse_cycles_n{n_value}": float(np.median(cycles)),
            f"pulse_cycles_min_n{n_value}": float(np.min(cycles)),
            f"tp_tref_n{n_value}": float(np.median(cycles)) / n_value, f"band_n{n_value}": band,
            f"window_n{n_value}_periods": float(np.mean(windows)), f"sample_delay_n{n_value}_s": float(np.median(delays)),
            f"lock_offset_n{n_value}_ps": float(np.mean(offsets)) * 1e12,
            f"retiming_setup_n{n_value}_ps": min(setups) * 1e12, f"retiming_hold_n{n_value}_ps": min(holds) * 1e12}, margins


def held_slope(setup, n_value, band, vctrl):
    """dV/dphi on the hold node, from the held sample with the reference on the tap's crossing and 20 ps after it."""
    vdd = setup.vdd
    half = 0.5 / REFERENCE_HZ
    step = spice.maxstep(n_value * REFERENCE_HZ)

    def run(delay, stop, name):
        body = [line for line in oscillator_deck(setup, n_value) if not line.startswith(("vref ", "vctrl ", "vband", "vrst "))]
        body += bit_sources("band", band, 4, vdd)
        body += [f"vctrl vctrl 0 dc {vctrl:.6f}", "vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)",
                 f"vrefsource refsource 0 pulse(0 {{vdd}} {delay:.6e} 200p 200p {half - 200e-12:.6e} {1 / REFERENCE_HZ:.6e})",
                 "rref refsource ref 50", f".tran {step:.4e} {stop:.4e} 0 {step:.4e}", ".control", "run"]
        body += wrdata_block(f"{name}.txt", ["v(ck)", "v(tap)", "v(sclk)", "v(xsspd.hold)"]) + [".endc"]
        setup.simulate(name, "\n".join(body))
        return measure.read_wrdata(setup.folder / f"{name}.txt", ["time", "v(ck)", "v(tap)", "v(sclk)", "v(xsspd.hold)"])

    start = 10e-9
    table = run(15e-9, 25e-9, f"held_n{n_value}_find")
    ring = measure.frequency(edges(table, "v(ck)", vdd)[edges(table, "v(ck)", vdd) > start])
    average = tap_average(table, start, "")
    delay = 15e-9 + crossing_lead(setup, table, average, ring, start, "")
    # The hold node is read late in the hold phase, where it has settled to what VS carries while the pump conducts,
    # for the slope. The lock point is placed as the loop bench places it, from the hold node 10 ps after the sampling
    # edge, before the transfer shares it with VS's unknown old value; the tap's crossing then leads the sampling edge
    # by the lead returned.
    late = 0.45 / REFERENCE_HZ
    runs = [run(delay + shift, delay + late + 0.2e-9, f"held_n{n_value}_{index}") for index, shift in enumerate((0.0, STEP_PS * 1e-12))]
    held = [held_sample(setup, table, start, "", late) for table in runs]
    slope = (held[1] - held[0]) / (STEP_PS * 1e-12)
    early = [held_sample(setup, table, start, "") for table in runs]
    lead = (early[0] - average) / ((early[1] - early[0]) / (STEP_PS * 1e-12))
    return slope / (2 * np.pi * ring), ring, lead, delay


# BENCH

def lock_vctrl(setup, n_value, band, vctrl, kvco, tag, tolerance_ppm=200, runs=3):
    """VCTRL that puts the ring within tolerance of N times the reference, by secant steps on short runs."""
    target = n_value * REFERENCE_HZ
    step, stop = spice.maxstep(1.3 * target), 3e-9 + 16 / target
    history = []
    for attempt in range(runs):
        frequency = oscillator_frequencies(setup, [(band, vctrl)], f"{tag}lock{attempt}", (step, stop), divider="whole")[0]
        history.append((vctrl, frequency))
        if abs(frequency - target) / target < tolerance_ppm * 1e-6:
            return vctrl
        if len(history) > 1:
            (v0, f0), (v1, f1) = history[-2:]
            if f1 != f0 and v1 != v0:
                kvco = (f1 - f0) / (v1 - v0)
        vctrl += (target - frequency) / kvco
    raise BenchError(f"band {band} stays {(history[-1][1] - target) / target * 1e6:+.0f} ppm from N = {n_value} after "
                     f"{runs} runs")


def sampling_bench(setup):
    """PULSE's margin to the tracking phase, the lock-point offset e0 and DIV's retiming margins, at N = 12 and 24.

    Each N runs at the band nearest N times the reference, at the VCTRL that puts the ring there, with the reference
    placed so that the sampler holds the tap's average as in lock. PULSE's retiming waits for the tap's next edge
    after the sampling edge, so a ring left to slip against the reference reads every retiming delay, not the one of
    lock."""
    vdd = setup.vdd
    found, margins = {}, []
    for n_value in (24, 12):
        target = n_value * REFERENCE_HZ
        band, kvco, mids = choose_band(setup, target, vdd, f"n{n_value}_")
        vctrl = lock_vctrl(setup, n_value, band, PRESETS["mid"] * vdd + (target - mids[band]) / kvco, kvco, f"n{n_value}_")
        _, _, lead, delay = held_slope(setup, n_value, band, vctrl)
        figures_n, margins_n = sampling(setup, n_value, band, vctrl, lead, delay)
        found |= figures_n | {f"vctrl_n{n_value}_v": vctrl, f"lock_lead_n{n_value}_ps": lead * 1e12}
        margins += margins_n
    found["pulse_margin_ps"] = measure.worst(margins, "min") * 1e12
    found["lock_offset_max_ps"] = measure.worst([abs(found[f"lock_offset_n{n}_ps"]) for n in (12, 24)])
    found["retiming_margin_ps"] = measure.worst([found[f"retiming_{side}_n{n}_ps"] for side in ("setup", "hold")
                                                 for n in (12, 24)], "min")
    return found
