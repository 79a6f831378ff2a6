import numpy as np

from . import measure, spice, timing
from .decks import (BenchError, bank_states, bank_vectors, bit_sources, edges, oscillator_deck, tap_average,
                    window_delay, wrdata_block)
from .parameters import REFERENCE_HZ

SHIFTS_PS = (0.0, -20.0, 20.0)  # reference offsets about the lock point, in turn
CYCLES = (2, 6, 6)  # reference cycles at each offset; VS starts on the lock point, so the first needs few
TAPS = 5  # samples whose phase one pulse's charge follows
SETTLE_WINDOW = (20e-9, 40e-9)  # bank state and tap average, read once the bank's start transient has passed
FIRST_EDGE = 30e-9  # first reference edge of the runs that start from that state
PLACEMENTS = 2  # measuring runs, the second about the first one's lock point
# The pump's current is read through 500 Ohm and 2 pF (1 ns) because trap integration rings point to point in the
# current of a source that holds a node directly, by up to 4 uA at ff, which left about 0.04 fC on every pulse's charge.
MEASURING_LOAD = ("rmeasure pump pumped 500", "cmeasure pump 0 2p", "vpump pumped vctrl dc 0")


# FIT

def response_fit(phases, charges, taps=TAPS):
    """Settled charge per radian, the share of it that each of the last `taps` samples carries, the charge at zero
    phase and the rms misfit, from one record.

    Each pulse's charge follows the phase at its own sample and at the few before it, Q_k = sum_j h_j theta_(k-j) +
    offset, because the transfer gate shares the hold node with VS's old value and the sscp's output settles over more
    than one pulse. The first taps - 1 samples have unknown predecessors, so they enter only as predecessors."""
    theta = np.asarray(phases, dtype=float)
    charge = np.asarray(charges, dtype=float)
    if theta.ndim != 1 or theta.shape != charge.shape or len(theta) < 2 * taps + 2:
        raise measure.MeasureError(f"records of {theta.shape} phases and {charge.shape} charges cannot be fitted")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(charge))):
        raise measure.MeasureError("a phase or charge is not finite")
    if np.ptp(theta) <= 0:
        raise measure.MeasureError("the phases do not move, so no gain can be fitted")
    rows = [[theta[k - j] for j in range(taps)] + [1.0] for k in range(taps - 1, len(theta))]
    columns, wanted = np.array(rows), charge[taps - 1:]
    solution, *_ = np.linalg.lstsq(columns, wanted, rcond=None)
    rms = float(np.sqrt(np.mean((columns @ solution - wanted) ** 2)))
    gain = float(np.sum(solution[:-1]))
    if gain == 0:
        raise measure.MeasureError("the fitted charge does not follow the phase")
    return gain, tuple(float(value) for value in solution[:-1] / gain), float(solution[-1]), rms


# DECK

def detector_deck(setup, n_value, band, vctrl, m_value, trim_value, reference, stop, name, vectors, level=None, states=()):
    """The vco, sampler, divider, pfd and sscp with their loads, the pump's output into VCTRL held by a source.

    With a level, VDC and the sampler's isolated nodes start on it, as in the loop decks, because VDC's filter takes
    microseconds to settle from the operating point."""
    vdd = setup.vdd
    # The dcc and the disabled helper pump load only CK and VCTRL, which the measurement does not read, so they are
    # left out to save their devices' time.
    body = [line for line in oscillator_deck(setup, n_value, m_value)
            if not line.startswith(("vref ", "vrst ", "vctrl ", "vband", "xdcc ", "vfar", "xhelper ", "vhelper_off "))
            and line != setup.ring_start("")]
    body += [setup.ring_start("", level), *states]
    if level is not None:
        body.append(f".ic v(vdc)={level:.6f}")
    body += bit_sources("band", band, 4, vdd) + bit_sources("trim", trim_value, 5, vdd)
    body += [f"vctrl vctrl 0 dc {vctrl:.6f}", "vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)", "ven_sscp en_sscp 0 dc {vdd}",
             "xsscp vdd 0 nbias vs vdc pulse en_sscp trim4 trim3 trim2 trim1 trim0 pump sscp", *MEASURING_LOAD,
             reference, "rref refsource ref 50", f".tran {spice.maxstep(n_value * REFERENCE_HZ):.4e} {stop:.4e} 0 "
             f"{spice.maxstep(n_value * REFERENCE_HZ):.4e}", ".control", "run"]
    body += wrdata_block(f"{name}.txt", vectors) + [".endc"]
    setup.simulate(name, "\n".join(body))
    return measure.read_wrdata(setup.folder / f"{name}.txt", ["time"] + vectors)


def reference_edges(rising, vdd, edge=200e-12):
    """A reference source with 200 ps edges rising at the given times, each high for half a reference period."""
    if not len(rising):
        return "vrefsource refsource 0 dc 0"
    half = 0.5 / REFERENCE_HZ
    points = ["0 0"]
    for time in rising:
        points += [f"{time:.6e} 0", f"{time + edge:.6e} {vdd}", f"{time + half:.6e} {vdd}", f"{time + half + edge:.6e} 0"]
    return f"vrefsource refsource 0 pwl({' '.join(points)})"


# MEASUREMENT

def ring_crossings(table, vdd, average, first_sample, period):
    """The ring's rising crossings as the tap shows them before the first sample: CK's rising edges moved by the tap's
    mean lag behind CK over the last 10 ns before it.

    The phase is read from CK because the sampler's first hold moves the tap's crossing of its average for good, by
    22 ps at ff and band 15, while the ring holds its period."""
    rising = edges(table, "v(ck)", vdd)
    tap = measure.crossings(table["time"], table["v(tap)"], average, "rise")
    quiet = rising[(rising > first_sample - 10e-9) & (rising < first_sample - period / 2)]
    if not len(quiet):
        raise BenchError(f"no CK edge in the 10 ns before the first sample at {first_sample * 1e9:.2f} ns")
    return rising + float(np.mean(measure.phase_errors(quiet, tap, period)))


def measure_detector(setup, n_value, band, vctrl, m_value, trim_value):
    """Charge that each pulse delivers into a held VCTRL against the ring's phase at the sampling edge.

    A first run, with no reference edge, gives the bank's settled state and the tap's average. A second, started
    there, gives the ring's frequency and where it crosses at the first sampling edge. The measuring runs, started the
    same way, run CYCLES reference cycles at each of SHIFTS_PS with the reference period matched to the ring, so the
    phase moves by the shifts alone. The first places its first sampling edge on that crossing, the last about the
    lock point that the run before it gives. The phase at each sample is read from the waveform, not assumed."""
    vdd = setup.vdd
    tag = f"detector_n{n_value}"
    vectors = ["v(ck)", "v(tap)", "v(sclk)", "v(xsspd.hold)", "v(pulse)", "i(vpump)", "v(div)", "v(xpfd.refq)",
               "v(xpfd.win_source)", "v(xpfd.win_delayed)"]

    # SETTLED STATE
    begin, end = SETTLE_WINDOW
    table = detector_deck(setup, n_value, band, vctrl, m_value, trim_value, reference_edges([], vdd), end,
                          f"{tag}_settle", vectors + bank_vectors(band))
    states = bank_states(table, band, begin, end)
    average = tap_average(table, begin, "")

    # FREQUENCY AND CROSSING
    table = detector_deck(setup, n_value, band, vctrl, m_value, trim_value, reference_edges([FIRST_EDGE], vdd),
                          FIRST_EDGE + 2e-9, f"{tag}_find", vectors, average, states)
    rising = edges(table, "v(ck)", vdd)
    ring = measure.frequency(rising[(rising > FIRST_EDGE - 20e-9) & (rising < FIRST_EDGE)])
    sampling = edges(table, "v(sclk)", vdd)
    sampling = sampling[sampling > FIRST_EDGE]
    if not len(sampling):
        raise BenchError(f"{tag}: no sampling edge after the reference edge at {FIRST_EDGE * 1e9:.1f} ns")
    crossings = ring_crossings(table, vdd, average, sampling[0], 1 / ring)
    lead = measure.phase_errors(sampling[:1], crossings, 1 / ring)[0]

    # SHIFTED RUNS
    # The second run moves the record onto the lock point that the first one gives. At ff the sampler's kick puts
    # that point 30 to 60 ps from the tap's crossing.
    period = n_value / ring
    shifts = [shift * 1e-12 for shift, cycles in zip(SHIFTS_PS, CYCLES) for _ in range(cycles)]
    placement = FIRST_EDGE + lead
    for run in range(PLACEMENTS):
        times = [placement + index * period + shift for index, shift in enumerate(shifts)]
        stop = times[-1] + period
        table = detector_deck(setup, n_value, band, vctrl, m_value, trim_value, reference_edges(times, vdd), stop,
                              tag if run == PLACEMENTS - 1 else f"{tag}_placing", vectors, average, states)
        time = table["time"]
        sampling = edges(table, "v(sclk)", vdd)
        sampling = sampling[sampling > times[0]][:len(times)]
        if len(sampling) != len(times):
            raise BenchError(f"{tag}: {len(sampling)} sampling edges for {len(times)} reference edges")
        crossings = ring_crossings(table, vdd, average, sampling[0], 1 / ring)
        # Phase as the ring's lag: its crossing after the sampling edge reads positive.
        phases = 2 * np.pi * ring * measure.phase_errors(sampling, crossings, 1 / ring)
        bounds = list(sampling) + [stop]
        charges = []
        for begin, end in zip(bounds[:-1], bounds[1:]):
            inside = (time >= begin) & (time <= end)
            charges.append(float(np.trapezoid(table["i(vpump)"][inside], time[inside])))
        gain, weights, offset, rms = response_fit(phases, charges)
        if gain <= 0:
            raise BenchError(f"{tag}: the pump delivers less charge as the ring lags ({gain * 1e15:.3f} fC/rad)")
        if run == PLACEMENTS - 1:
            break
        # The ring runs slower once the sampler loads its tap, by about 3 ps a reference period at ff and N = 12, so the
        # next run's reference period follows the ring as this record shows it.
        rising = edges(table, "v(ck)", vdd)
        loaded = measure.frequency(rising[(rising > sampling[1]) & (rising < stop)])
        drift = n_value / loaded - period
        lag = phases / (2 * np.pi * ring) - drift * np.arange(len(phases))
        placement += float(np.mean(lag)) + offset / gain / (2 * np.pi * ring)
        ring, period = loaded, n_value / loaded
    held = np.interp(sampling + 10e-12, time, table["v(xsspd.hold)"])
    # The hold node rises as the ring leads, which is the sign of dV/dphi elsewhere.
    slope = -np.polyfit(phases, held, 1)[0]

    # TIMING OF THE SAME RUN
    pulses = edges(table, "v(pulse)", vdd)
    delays = [pulses[pulses > edge][0] - edge for edge in sampling if len(pulses[pulses > edge])]
    if not delays:
        raise BenchError(f"{tag}: no PULSE after a sampling edge")
    window = window_delay(setup, table, ring)
    lock_lead = -offset / gain / (2 * np.pi * ring)
    offset_e0 = timing.lock_offset(sampling, crossings, edges(table, "v(xpfd.refq)", vdd), edges(table, "v(div)", vdd),
                                   1 / ring, lock_lead)
    return {"lock_offset_s": offset_e0, "kpd_a_per_rad": gain * REFERENCE_HZ, "weights": list(weights),
            "first_share": weights[0], "charge_offset_c": offset, "fit_rms_c": rms,
            "m": m_value, "trim": trim_value, "ring_hz": ring, "sampling_slope_v_per_rad": float(slope),
            "lock_phase_rad": -offset / gain, "sample_delay_s": float(np.median(delays)),
            "window_periods": window * ring, "phase_span_rad": float(np.ptp(phases))}
