import argparse
import math
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import control
import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, minimize_scalar

from . import trim
from .phase_noise import PhaseNoiseError, loop_jitter, read_sources
from .plant import lagrange
from .sources import JITTER, labels, written_source
from .parameters import N_VALUES, PRESETS, SEARCH_CYCLES, TRIM_CYCLES, WINDOW, ParameterError, Parameters

BANDWIDTH_MIN_HZ = 1.5e6
BANDWIDTH_MAX_HZ = 4.0e6
PEAKING_MAX_DB = 1.5
DEFAULT_PARAMETERS = Path(__file__).resolve().parent.parent / "build" / "blocks" / "tt" / "parameters.json"


class ModelError(ValueError):
    pass


# DETECTOR

def detector_gain(parameters, n_value, m_value, trim_code):
    """Kpd in A per radian of ring phase (average over a reference period), from the charge per pulse measured end to
    end at N = 12 and 24, scaled by M and by the trim's output ratio."""
    return parameters.detector_unit(n_value) * parameters.sscp_code_gain[trim_code] * m_value


def product_gain(parameters, n_value, m_value, trim_code):
    """The cross-check Gm x gain(TRIM) x dV/dphi(N) x M/N, with the hold node's slope at the sampling instant."""
    gain = parameters.sscp_gm_s * parameters.sscp_code_gain[trim_code]
    return gain * parameters.dvdphi(n_value) * m_value / n_value


def loop_delay(parameters, n_value, m_value):
    """Sampling edge to the centre of the pump's conduction of M ring periods."""
    ring_hz = n_value * parameters.reference_hz
    return parameters.sample_delay_s + 0.5 * m_value / ring_hz


# FILTER

def filter_impedance(resistance, c1, c2, s):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    total = c1 + c2
    return (1 + s * resistance * c1) / (s * total * (1 + s * resistance * c1 * c2 / total))


# OSCILLATOR

def preset_voltages(parameters):
    return [parameters.preset(name) for name in ("a", "mid", "b")]


def band_curve(parameters, band):
    """Quadratic f(V) through the band's three measured points."""
    entry = parameters.band(band)
    return np.polyfit(preset_voltages(parameters), [entry.f_a_hz, entry.f_mid_hz, entry.f_b_hz], 2)


def lock_point(parameters, band, frequency_hz):
    """VCTRL where the band's quadratic reaches the frequency, and the local slope there (Hz/V)."""
    curve = band_curve(parameters, band)
    low, high = WINDOW[0] * parameters.vdd, WINDOW[1] * parameters.vdd
    roots = np.roots(curve - np.array([0.0, 0.0, frequency_hz]))
    real = [root.real for root in roots if abs(root.imag) < 1e-9 * max(1.0, abs(root.real))]
    inside = [root for root in real if low <= root <= high and np.polyval(np.polyder(curve), root) > 0]
    if not inside:
        raise ModelError(f"band {band} does not reach {frequency_hz / 1e9:.4f} GHz inside the tuning window")
    middle = parameters.preset("mid")
    vctrl = min(inside, key=lambda root: abs(root - middle))
    return float(vctrl), float(np.polyval(np.polyder(curve), vctrl))


def chord_kvco(parameters, band):
    """The trim's view of Kvco, from presets a to b."""
    entry = parameters.band(band)
    return (entry.f_b_hz - entry.f_a_hz) / (parameters.preset("b") - parameters.preset("a"))


# SAMPLED LOOP

@dataclass
class SampledLoop:
    """The loop as a discrete-time system sampled at the reference edges.

    State x = [VCTRL, C1 node, ring phase] in deviations from lock (with C2 = 0 the VCTRL node drops out). Between
    samples the filter and the ring phase evolve exactly (x' = A x). The pump delivers the charge
    Q = Kpd x Tref x sum_j w_j e_(k-j) as one packet, delay_s after the sample, with e = phi_ref - phi_ring and the
    weights w measured on the detector, because the transfer gate and the sscp carry part of each error into the next
    pulses. The closed loop's state is [x_k, e_(k-1), ..., e_(k-J)]. The transfer used for bandwidth and peaking is the
    ring phase at the sampling instants over the reference phase (both in ring radians), evaluated on
    z = exp(j w Tref) up to fref/2.
    """

    kpd: float  # A/rad
    kvco_hz_per_v: float
    resistance: float
    c1: float
    c2: float
    delay_s: float
    reference_hz: float
    ring_hz: float
    weights: tuple = (1.0,)  # share of each pulse's charge that the error at this sample and the ones before carry

    @property
    def period(self):
        return 1 / self.reference_hz

    def matrices(self):
        """Phi over one period, Gamma from a unit charge at the delay, and the phase read-out c."""
        if not 0 <= self.delay_s < self.period:
            raise ModelError(f"delay {self.delay_s:.3e} s is outside one reference period")
        gain = 2 * math.pi * self.kvco_hz_per_v
        if self.c2 > 0:
            a = np.array([[-1 / (self.resistance * self.c2), 1 / (self.resistance * self.c2), 0.0],
                          [1 / (self.resistance * self.c1), -1 / (self.resistance * self.c1), 0.0],
                          [gain, 0.0, 0.0]])
            packet = np.array([1 / self.c2, 0.0, 0.0])
        else:
            # With no C2 a charge packet through R moves the ring phase at once.
            a = np.array([[0.0, 0.0], [gain, 0.0]])
            packet = np.array([1 / self.c1, gain * self.resistance])
        phi = expm(a * self.period)
        gamma = expm(a * (self.period - self.delay_s)) @ packet
        readout = np.zeros(len(packet))
        readout[-1] = 1.0
        return a, phi, gamma, readout

    def closed(self):
        """Closed-loop state matrix, input vector and read-out on the state [x_k, e_(k-1), ..., e_(k-J)], reference
        phase to next state."""
        weights = np.asarray(self.weights, dtype=float)
        if weights.ndim != 1 or not len(weights) or not np.isfinite(weights).all() or abs(weights.sum() - 1) > 1e-9:
            raise ModelError(f"the detector's weights {tuple(weights)} must be finite and sum to 1")
        _, phi, gamma, readout = self.matrices()
        g, size, memory = self.kpd * self.period, len(gamma), len(weights) - 1
        # The charge's weight on each state, the error e_k = r_k - c x_k first.
        charge = np.concatenate([-weights[0] * readout, weights[1:]])
        matrix = np.zeros((size + memory, size + memory))
        matrix[:size, :size] = phi
        matrix[:size] += g * np.outer(gamma, charge)
        if memory:
            matrix[size, :size] = -readout
            matrix[size + 1:, size:size + memory - 1] = np.eye(memory - 1)
        vector = np.concatenate([g * weights[0] * gamma, [1.0] if memory else [], np.zeros(max(memory - 1, 0))])
        return matrix, vector, np.concatenate([readout, np.zeros(memory)])

    def system(self):
        """The closed loop as a discrete-time state-space system, reference phase in, ring phase out."""
        matrix, vector, readout = self.closed()
        return control.ss(matrix, vector[:, None], readout[None, :], 0, dt=self.period)

    def stable(self):
        return bool(np.max(np.abs(self.system().poles())) < 1)

    def response(self, frequencies_hz):
        z = np.exp(2j * math.pi * np.atleast_1d(frequencies_hz) * self.period)
        return np.atleast_1d(self.system()(z, squeeze=True))

    def gain_db(self, frequency_hz):
        return float(20 * np.log10(abs(self.response([frequency_hz])[0])))

    def bandwidth_and_peaking(self):
        """-3 dB frequency of the closed loop and its largest gain in dB; (nan, inf) when unstable."""
        if not self.stable():
            return math.nan, math.inf
        nyquist = self.reference_hz / 2
        grid = np.geomspace(nyquist * 1e-4, nyquist, 400)
        gains = 20 * np.log10(np.abs(self.response(grid)))

        # Peaking
        top = int(np.argmax(gains))
        peaking = max(float(gains[top]), 0.0)
        if 0 < top < len(grid) - 1:
            found = minimize_scalar(lambda f: -self.gain_db(f), bounds=(grid[top - 1], grid[top + 1]),
                                    method="bounded", options={"xatol": grid[top] * 1e-6})
            peaking = max(peaking, -float(found.fun))

        # First fall through -3 dB
        below = np.nonzero(gains < -3.0103)[0]
        if not len(below):
            return nyquist, peaking
        first = int(below[0])
        if first == 0:
            raise ModelError("closed loop is below -3 dB at the lowest frequency")
        bandwidth = brentq(lambda f: self.gain_db(f) + 3.0103, grid[first - 1], grid[first], xtol=1e-3)
        return float(bandwidth), peaking

    def step(self, step_s, residual_ppm, cycles):
        """Output edge minus reference edge (s) at each sample after the reference moves step_s later."""
        matrix, vector, readout = self.closed()
        omega = 2 * math.pi * self.ring_hz
        reference = -omega * step_s
        state = np.zeros(len(vector))
        # A frequency offset leaves both filter nodes at the same offset from the lock point. The detector's memory
        # starts on the lock point, as VS does.
        offset = residual_ppm * 1e-6 * self.ring_hz / self.kvco_hz_per_v
        state[:len(state) - len(self.weights)] = offset
        errors = []
        for _ in range(cycles):
            errors.append((reference - readout @ state) / omega)
            state = matrix @ state + vector * reference
        return np.array(errors)


def sampled_loop(parameters, n_value, band, m_value, trim_code):
    ring_hz = n_value * parameters.reference_hz
    _, kvco = lock_point(parameters, band, ring_hz)
    return SampledLoop(kpd=detector_gain(parameters, n_value, m_value, trim_code), kvco_hz_per_v=kvco,
                       resistance=parameters.filter_r_ohm, c1=parameters.filter_c1_f, c2=parameters.filter_c2_f,
                       delay_s=loop_delay(parameters, n_value, m_value), reference_hz=parameters.reference_hz,
                       ring_hz=ring_hz, weights=parameters.weights(n_value))


# LOGIC'S CHOICES

def count(parameters, band, preset, n_value, cycles):
    """Divided edges in a count of reference cycles, as the logic's counter reads them."""
    entry = parameters.band(band)
    frequency = {"a": entry.f_a_hz, "mid": entry.f_mid_hz, "b": entry.f_b_hz}[preset]
    return math.floor(frequency * cycles / (n_value * parameters.reference_hz))


def search_band(parameters, n_value):
    """Binary search on 64-cycle counts at the mid preset, then the closer of the last two bands.

    The search keeps the slowest band whose count still reaches the target; on a tie between the last two the
    searched band stays.
    """
    target = SEARCH_CYCLES
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        if count(parameters, trial, "mid", n_value, SEARCH_CYCLES) >= target:
            band = trial
    if band < 15:
        here = abs(count(parameters, band, "mid", n_value, SEARCH_CYCLES) - target)
        slower = abs(count(parameters, band + 1, "mid", n_value, SEARCH_CYCLES) - target)
        if slower < here:
            band += 1
    return band


def trim_counts(parameters, band, n_value):
    return count(parameters, band, "a", n_value, TRIM_CYCLES), count(parameters, band, "b", n_value, TRIM_CYCLES)


def window_edges(count_a, count_b, mid_count=None):
    """Counts at the window's bottom and top, the wider of the straight line through the counts at presets a and b and
    the parabola through those and the search's 64-cycle mid count, scaled to 256 cycles. Without a mid count, the
    line alone."""
    fraction = lambda name: Fraction(PRESETS[name]).limit_denominator(100)
    line = [(fraction("a"), count_a), (fraction("b"), count_b)]
    fits = [line]
    if mid_count is not None:
        fits.append(line + [(fraction("mid"), TRIM_CYCLES // SEARCH_CYCLES * mid_count)])
    return min(lagrange(points, 0) for points in fits), max(lagrange(points, 1) for points in fits)


def retry_step(count_a, count_b, mid_count=None):
    """Band step toward the target when it lies outside the window's edges, else 0."""
    bottom, top = window_edges(count_a, count_b, mid_count)
    if TRIM_CYCLES < bottom:
        return 1  # too fast at the window's bottom: slower band
    if TRIM_CYCLES > top:
        return -1
    return 0


def choose_codes(delta, n_value):
    try:
        m_value, trim_code = trim.trim_rule(delta, n_value)
        return m_value, trim_code, False
    except trim.TrimFailure:
        return trim.DEFAULT_M, trim.DEFAULT_TRIM, True


def logic_band(parameters, n_value):
    """Band after the search and the retry, whether it was retried, and the trim counts at presets a and b."""
    if n_value not in N_VALUES:
        raise ModelError(f"N = {n_value} is outside 12 to 24")
    band = search_band(parameters, n_value)
    count_a, count_b = trim_counts(parameters, band, n_value)
    step = retry_step(count_a, count_b, count(parameters, band, "mid", n_value, SEARCH_CYCLES))
    if not step or not 0 <= band + step <= 15:
        return band, False, count_a, count_b
    band += step
    return (band, True) + trim_counts(parameters, band, n_value)


def loop_at(parameters, n_value):
    """The logic's band and codes at N, and the model's loop there."""
    band, retried, count_a, count_b = logic_band(parameters, n_value)
    delta = count_b - count_a
    m_value, trim_code, failed = choose_codes(delta, n_value)
    loop = sampled_loop(parameters, n_value, band, m_value, trim_code)
    bandwidth, peaking = loop.bandwidth_and_peaking()
    return {"n": n_value, "band": band, "retried": retried, "count_a": count_a, "count_b": count_b, "delta": delta,
            "m": m_value, "trim": trim_code, "trim_fail": failed, "kvco_hz_per_v": loop.kvco_hz_per_v,
            "chord_kvco_hz_per_v": chord_kvco(parameters, band), "delay_s": loop.delay_s,
            "bandwidth_hz": bandwidth, "peaking_db": peaking}


def sweep(parameters):
    rows = [loop_at(parameters, n_value) for n_value in N_VALUES]
    bandwidths = [row["bandwidth_hz"] for row in rows]
    return {"bandwidth_min_mhz": min(bandwidths) / 1e6, "bandwidth_max_mhz": max(bandwidths) / 1e6,
            "peaking_db": max(row["peaking_db"] for row in rows), "rows": rows}


# STEP RESPONSE

def step_response(parameters, n_value, band, m_value, trim_code, step_s, residual_ppm, cycles):
    """Phase error (s, output edge minus reference edge) at each sample after the reference moves step_s later.

    This is the sign of measure.phase_errors: a later reference edge reads negative at first, and the loop pulls
    the error back to its lock point, here zero.
    """
    loop = sampled_loop(parameters, n_value, band, m_value, trim_code)
    return loop.step(step_s, residual_ppm, cycles)


ALIGN_SAMPLES = 10  # last samples on whose mean the model and transistor records are aligned


def step_error_pct(model_errors, transistor_errors, step_s, tail=ALIGN_SAMPLES):
    """Largest gap between the two runs as a percentage of the step.

    The transistor run settles to its lock-point offset, not zero, so both runs are aligned on the mean of their
    last few samples before comparing.
    """
    model = np.asarray(model_errors, dtype=float)
    transistor = np.asarray(transistor_errors, dtype=float)
    if not step_s or not math.isfinite(step_s):
        raise ModelError(f"step must be finite and non-zero, got {step_s}")
    if model.ndim != 1 or model.shape != transistor.shape or len(model) < 2 * tail:
        raise ModelError(f"runs of {model.shape} and {transistor.shape} samples cannot be compared")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise ModelError("a run has a non-finite phase error")
    offset = np.mean(transistor[-tail:]) - np.mean(model[-tail:])
    return float(np.max(np.abs(transistor - offset - model)) / abs(step_s) * 100)


# LOOP-GAIN RANGE

def allowed(loop):
    bandwidth, peaking = loop.bandwidth_and_peaking()
    return BANDWIDTH_MIN_HZ <= bandwidth <= BANDWIDTH_MAX_HZ and peaking <= PEAKING_MAX_DB


def gain_range(loop, points=60):
    """Lowest and highest Kpd that meet the bandwidth and peaking rows, other terms held."""
    scales = np.geomspace(1e-2, 1e2, points)
    trial = lambda scale: allowed(SampledLoop(**(vars(loop) | {"kpd": loop.kpd * scale})))
    good = [trial(scale) for scale in scales]
    if not any(good):
        raise ModelError("no loop gain meets the bandwidth and peaking rows")
    first = good.index(True)
    last = first
    while last + 1 < len(good) and good[last + 1]:
        last += 1
    if first == 0 or last == len(good) - 1:
        raise ModelError("the allowed loop-gain range runs off the searched span")

    def edge(inside, outside):
        for _ in range(24):
            middle = math.sqrt(inside * outside)
            inside, outside = (middle, outside) if trial(middle) else (inside, middle)
        return inside

    return loop.kpd * edge(scales[first], scales[first - 1]), loop.kpd * edge(scales[last], scales[last + 1])


# COMMAND

def lock_time(parameters_path, n_value):
    """Cold start of the control logic around the plant at these parameters, in seconds."""
    from . import logic

    return logic.cold_start(parameters_path, n_value) * 1e-6


def print_sweep(parameters):
    found = sweep(parameters)
    print("n  band  delta  m  trim  kvco_mhz_per_v  bandwidth_mhz  peaking_db")
    for row in found["rows"]:
        codes = f"{row['m']:1d}  {row['trim']:4d}" + (" TRIM_FAIL" if row["trim_fail"] else "")
        print(f"{row['n']:2d}  {row['band']:4d}{'r' if row['retried'] else ' '} {row['delta']:5d}  {codes}"
              f"  {row['kvco_hz_per_v'] / 1e6:14.1f}  {row['bandwidth_hz'] / 1e6:13.3f}  {row['peaking_db']:10.3f}")
    print(f"bandwidth_min_mhz = {found['bandwidth_min_mhz']:.3f}")
    print(f"bandwidth_max_mhz = {found['bandwidth_max_mhz']:.3f}")
    print(f"peaking_db = {found['peaking_db']:.3f}")
    print("\n".join(labels("model", ["bandwidth_min_mhz", "bandwidth_max_mhz", "peaking_db"])))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m dryss.model")
    choice = parser.add_mutually_exclusive_group(required=True)
    choice.add_argument("--n", type=int)
    choice.add_argument("--sweep", action="store_true", help="every N from 12 to 24, no lock time")
    parser.add_argument("--parameters", default=DEFAULT_PARAMETERS)
    root = Path(__file__).resolve().parent.parent
    parser.add_argument("--jitter-sources", default=root / "tests" / "cases" / "jitter_sources_ss.csv",
                        help="the jitter bench's open-loop source spectra at ss, copied by make cases")
    options = parser.parse_args(arguments)
    if not options.sweep and options.n not in N_VALUES:
        parser.error(f"N = {options.n} is outside 12 to 24")
    try:
        parameters = Parameters.load(options.parameters)
        print(f"parameters = {options.parameters} ({parameters.corner}, {parameters.source or 'no source given'})")
        if options.sweep:
            print_sweep(parameters)
            return 0
        found = loop_at(parameters, options.n)
        loop = sampled_loop(parameters, options.n, found["band"], found["m"], found["trim"])
        sources = read_sources(options.jitter_sources)
        jitter_ps, shares = loop_jitter(sources, loop, loop.ring_hz)
    except (ParameterError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    except PhaseNoiseError as error:
        print(f"model: no jitter estimate, {error} (run make jitter, then make cases)", file=sys.stderr)
        return 2

    print(f"band = {found['band']}" + (" (after a retry)" if found["retried"] else ""))
    print(f"delta = {found['delta']}")
    print(f"m = {found['m']}")
    print(f"trim = {found['trim']}" + (" (TRIM_FAIL, default codes)" if found["trim_fail"] else ""))
    print(f"kvco_mhz_per_v = {found['kvco_hz_per_v'] / 1e6:.1f}")
    print(f"bandwidth_mhz = {found['bandwidth_hz'] / 1e6:.3f}")
    print(f"peaking_db = {found['peaking_db']:.3f}")
    print(f"jitter_ps = {jitter_ps:.2f}")
    print(f"jitter: {JITTER}, scaled to {options.n} x {parameters.reference_hz / 1e6:g} MHz, through this loop")
    print(f"jitter spectra: {options.jitter_sources} ({written_source(options.jitter_sources)})")
    for name, share in shares.items():
        print(f"jitter_share_{name}_pct = {share * 100:.1f}")
    printed = ["band", "delta", "m", "trim", "kvco_mhz_per_v", "bandwidth_mhz", "peaking_db", "jitter_ps"]
    printed += [f"jitter_share_{name}_pct" for name in shares]
    from .logic import NoLock

    try:
        result = lock_time(options.parameters, options.n)
    except NoLock as error:
        print("\n".join(labels("model", printed)))
        print(f"lock_time: no lock, {error}", file=sys.stderr)
        return 1
    print(f"lock_time_us = {result * 1e6:.2f}")
    print("\n".join(labels("model", printed + ["lock_time_us"])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
