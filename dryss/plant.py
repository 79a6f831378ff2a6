import copy
import math
from dataclasses import dataclass, field

from .parameters import WINDOW, Parameters

SUBSTEPS = 20  # integration steps a reference period
PRESET_TIME_CONSTANT_S = 52e-9  # slowest of the filter's unit bench (ss, step 10 to 00)
TAP_SWING_FRACTION = 0.3  # tap's half swing about VDC, of VDD; an assumption, not a measured figure
DIV_HIGH_CYCLES = 2  # DIV is high for two CK cycles
PRESET_NAMES = {0b00: "mid", 0b01: "a", 0b10: "b", 0b11: "mid"}


def lagrange(points, level):
    """Value at a level of the polynomial through the points, in Lagrange's form. Fractions in give a fraction out."""
    total = 0
    for i, (xi, yi) in enumerate(points):
        term = yi
        for j, (xj, _) in enumerate(points):
            if j != i:
                term *= (level - xj) / (xi - xj)
        total += term
    return total


@dataclass
class Outputs:
    """The logic's outputs that the plant reads, as sampled at a reference edge."""
    band: int = 8
    n: int = 24
    m: int = 4
    trim: int = 16
    en_bias: bool = True
    en_sscp: bool = False
    en_helper: bool = False
    rst: bool = False
    preset: bool = True
    psel: int = 0


@dataclass
class Step:
    div_edges: list  # (rise, fall) in s from the period's reference edge; a fall may lie past the period
    inwin: bool
    inwin_time: float  # s from the period's reference edge, where the pfd updates INWIN
    helper_charge_c: float = 0.0
    sscp_charge_c: float = 0.0


@dataclass
class PhaseDetector:
    """Edge state of the pfd, with the reference taken at the replica's lock point (reference edge plus e0)."""
    up_since: float = None
    down_since: float = None
    pairs: list = field(default_factory=list)  # (time, offset in s, DIV minus reference), pairs closed this period

    def reference(self, time):
        if self.down_since is not None:
            self.pairs.append((time, self.down_since - time))
            self.down_since = None
        elif self.up_since is None:
            self.up_since = time

    def divided(self, time):
        if self.up_since is not None:
            self.pairs.append((time, time - self.up_since))
            self.up_since = None
        elif self.down_since is None:
            self.down_since = time

    def intervals(self, start, stop, window_s, current_a):
        """Helper current intervals of open and closed pulses in [start, stop), the part beyond the window."""
        spans = []
        for time, offset in self.pairs:
            if abs(offset) > window_s:
                sign = 1.0 if offset > 0 else -1.0
                spans.append((time - abs(offset) + window_s, time, sign * current_a))
        if self.up_since is not None:
            spans.append((self.up_since + window_s, stop, current_a))
        if self.down_since is not None:
            spans.append((self.down_since + window_s, stop, -current_a))
        return [(max(begin, start), min(end, stop), current) for begin, end, current in spans
                if min(end, stop) > max(begin, start)]


class Plant:
    """Large-signal model of the analog core, stepped once a reference period from the logic's outputs."""

    def __init__(self, parameters):
        if not isinstance(parameters, Parameters):
            parameters = Parameters.load(parameters)
        self.parameters = parameters
        self.period_s = 1.0 / parameters.reference_hz
        self.time_s = 0.0
        self.vctrl = parameters.preset("mid")
        self.vc1 = self.vctrl
        self.phase = 0.0  # ring cycles
        self.div_next = None  # ring phase of the next DIV edge, None while the divider is reset
        self.detector = PhaseDetector()
        self.drift = 1.0  # frequency factor, for drift cases
        self.last_offset_s = None  # last closed pfd pair, DIV minus reference less e0
        p = parameters
        self.c_series = p.filter_c1_f * p.filter_c2_f / (p.filter_c1_f + p.filter_c2_f)
        self.tau_s = p.filter_r_ohm * self.c_series

    # RING

    def frequency(self, band, vctrl):
        """Ring frequency, quadratic through the band's three points and held at the window's ends."""
        p = self.parameters
        entry = p.band(band)
        low, high = WINDOW[0] * p.vdd, WINDOW[1] * p.vdd
        v = min(max(vctrl, low), high)
        points = ((p.preset("a"), entry.f_a_hz), (p.preset("mid"), entry.f_mid_hz), (p.preset("b"), entry.f_b_hz))
        return lagrange(points, v) * self.drift

    def held_error(self, n_value, phase_error):
        """Held sample against VDC for a ring phase error in cycles, sine-like and bounded at the tap's swing."""
        p = self.parameters
        wrapped = phase_error - math.floor(phase_error + 0.5)
        if wrapped > 0.25:
            triangle = 0.5 - wrapped
        elif wrapped < -0.25:
            triangle = -0.5 - wrapped
        else:
            triangle = wrapped
        swing = TAP_SWING_FRACTION * p.vdd
        return min(max(p.dvdphi(n_value) * 2 * math.pi * triangle, -swing), swing)

    def window_s(self, n_value, frequency):
        return self.parameters.window(n_value) / frequency if frequency > 0 else 0.0

    # FILTER

    def _advance_filter(self, vctrl, vc1, current_a, duration_s):
        p = self.parameters
        charge = p.filter_c2_f * vctrl + p.filter_c1_f * vc1 + current_a * duration_s
        difference = vctrl - vc1
        settled = current_a * self.tau_s / p.filter_c2_f
        decay = math.exp(-duration_s / self.tau_s)
        mean_difference = settled + (difference - settled) * self.tau_s / duration_s * (1 - decay)
        difference = settled + (difference - settled) * decay
        total = p.filter_c1_f + p.filter_c2_f
        vctrl = (charge + p.filter_c1_f * difference) / total
        vc1 = (charge - p.filter_c2_f * difference) / total
        mean = (charge + p.filter_c1_f * mean_difference) / total
        # The pumps lose their current at the rails.
        vctrl = min(max(vctrl, 0.0), p.vdd)
        return vctrl, vc1, mean

    def _preset_filter(self, level, vctrl, vc1, duration_s):
        decay = math.exp(-duration_s / PRESET_TIME_CONSTANT_S)
        mean = level + (vctrl - level) * PRESET_TIME_CONSTANT_S / duration_s * (1 - decay)
        return level + (vctrl - level) * decay, level + (vc1 - level) * decay, mean

    # PERIOD

    def _integrate(self, outputs, spans, detector):
        """Filter and ring over one period with the given pump current spans; DIV edges into the detector."""
        p = self.parameters
        step_s = self.period_s / SUBSTEPS
        vctrl, vc1, phase, div_next = self.vctrl, self.vc1, self.phase, self.div_next
        # A negative e0 puts the replica of the next reference edge at the end of this period.
        reference_at = p.lock_offset_s % self.period_s
        reference_index = min(int(reference_at // step_s), SUBSTEPS - 1)
        edges = []
        frequency = 0.0
        for index in range(SUBSTEPS):
            begin = index * step_s
            end = begin + step_s
            if outputs.preset:
                vctrl, vc1, mean = self._preset_filter(p.preset(PRESET_NAMES[outputs.psel]), vctrl, vc1, step_s)
            else:
                charge = sum(current * (min(stop, end) - max(start, begin)) for start, stop, current in spans
                             if min(stop, end) > max(start, begin))
                vctrl, vc1, mean = self._advance_filter(vctrl, vc1, charge / step_s, step_s)
            frequency = self.frequency(outputs.band, mean) if outputs.en_bias else 0.0
            advance = frequency * step_s
            events = []
            if index == reference_index:
                events.append((self.time_s + reference_at, "reference"))
            while div_next is not None and advance > 0 and div_next <= phase + advance:
                time = self.time_s + begin + (div_next - phase) / frequency
                edges.append((time - self.time_s, time - self.time_s + DIV_HIGH_CYCLES / frequency))
                events.append((time, "divided"))
                div_next += outputs.n
            for time, kind in sorted(events):
                getattr(detector, kind)(time)
            phase += advance
        return vctrl, vc1, phase, div_next, edges, frequency

    def step(self, outputs):
        p = self.parameters
        start = self.time_s
        stop = start + self.period_s

        # DIVIDER RESET
        if outputs.rst or not outputs.en_bias:
            self.div_next = None
        elif self.div_next is None:
            self.div_next = math.ceil(self.phase) + outputs.n

        # SAMPLER AND SSCP
        frequency = self.frequency(outputs.band, self.vctrl) if outputs.en_bias else 0.0
        spans = []
        sscp_charge = 0.0
        if outputs.en_sscp and outputs.en_bias and outputs.m > 0 and not outputs.preset and frequency > 0:
            sample_phase = self.phase + frequency * p.lock_offset_s
            held = self.held_error(outputs.n, sample_phase)
            # A ring ahead of its edge at the sample is fast, so the pump discharges VCTRL.
            sscp_charge = -p.sscp_gm_s * p.sscp_code_gain[outputs.trim] * held * outputs.m / frequency
            begin = p.lock_offset_s + 0.5 / frequency
            duration = outputs.m / frequency
            spans.append((start + begin, start + begin + duration, sscp_charge / duration))
        window = self.window_s(outputs.n, frequency)

        # HELPER, TWO PASSES
        helper_spans = []
        if outputs.en_helper:
            trial = copy.deepcopy(self.detector)
            trial.pairs = []
            self._integrate(outputs, self._relative(spans, start), trial)
            helper_spans = trial.intervals(start, stop, window, p.helper_current_a)
        detector = copy.deepcopy(self.detector)
        detector.pairs = []
        vctrl, vc1, phase, div_next, edges, end_frequency = self._integrate(
            outputs, self._relative(spans + helper_spans, start), detector)
        helper_charge = sum((b - a) * current for a, b, current in helper_spans)

        # INWIN
        window = self.window_s(outputs.n, end_frequency or frequency)
        inwin = False
        inwin_time = min(p.lock_offset_s + window, self.period_s * 0.5)
        if detector.pairs and end_frequency > 0:
            time, offset = detector.pairs[-1]
            self.last_offset_s = offset
            inwin = abs(offset) < window
            inwin_time = min(max(time - start, 0.0) + window, self.period_s - 1e-12)
        if outputs.rst or not outputs.en_bias:
            inwin = False
        detector.pairs = []

        self.vctrl, self.vc1, self.phase, self.div_next = vctrl, vc1, phase, div_next
        self.detector = detector
        self.time_s = stop
        return Step(div_edges=edges, inwin=inwin, inwin_time=inwin_time, helper_charge_c=helper_charge,
                    sscp_charge_c=sscp_charge)

    @staticmethod
    def _relative(spans, start):
        return [(a - start, b - start, current) for a, b, current in spans]

    # CASE HOOKS

    def shift_divider(self, cycles):
        """Move the next DIV edges by a number of ring cycles, later for a positive shift."""
        if self.div_next is not None:
            self.div_next += cycles

    def place_divider(self, outputs, offset_periods):
        """Ring and divider phases such that DIV meets this period's lock point offset_periods ring periods late.

        The lock point is this period's reference edge plus e0. The ring's phase moves, so DIV stays on a ring edge
        and the sampler sees the same offset.
        """
        frequency = self.frequency(outputs.band, self.vctrl)
        lead = frequency * self.parameters.lock_offset_s
        edge = math.floor(self.phase) + outputs.n  # the DIV edge that meets this period's lock point
        self.phase = edge - offset_periods - lead
        self.detector = PhaseDetector()
        self.div_next = edge
        reference_time = self.time_s + self.parameters.lock_offset_s
        divided_time = reference_time + offset_periods / frequency
        # Edges before this period have already reached the pfd, so its state holds them.
        if reference_time < self.time_s and divided_time < self.time_s:
            self.last_offset_s = divided_time - reference_time
            self.div_next = edge + outputs.n
        elif reference_time < self.time_s:
            self.detector.up_since = reference_time
        elif divided_time < self.time_s:
            self.detector.down_since = divided_time
            self.div_next = edge + outputs.n

    def kick(self, volts):
        self.vctrl += volts
        self.vc1 += volts

    def offset_periods(self, n_value, band):
        """Last DIV offset from the lock point, in ring periods."""
        if self.last_offset_s is None:
            return None
        return self.last_offset_s * self.frequency(band, self.vctrl)
