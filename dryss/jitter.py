import math
import os
import re
import sys

import numpy as np

from . import corners, measure, model
from .decks import OSCILLATOR_SHUNT_OPTION, ROOT, TRANSIENT_OPTIONS, bit_sources, wrdata_block
from .parameters import Parameters
from .phase_noise import GROUPS, PASSES, combine, through_loop, write_sources

BOLTZMANN = 1.380649e-23
CORNER = "ss"
TARGET_HZ = 1.2e9
N_VALUE = 24
STEPS_PER_CYCLE = 200
KICKS = 20  # kicks on each node, spread over the cycle
SPACING = 3  # ring cycles from one kick to the next
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
NOISE_PHASES = 24  # bias points of the cycle for .noise
WHITE_HZ = 1e8  # where each noise spectrum is read for its white level
OFFSET_LOW_HZ, OFFSET_HIGH_HZ = 1e4, 25e6
RING_NODES = ("r1", "r2", "r3")
SOURCES_COMMAND = "python3 -m dryss.bench jitter --corner ss"


class JitterError(ValueError):
    pass


# SENSITIVITIES FROM KICKS

def kick_times(start, period, nodes, kicks=KICKS, spacing=SPACING):
    """(node, time) of each kick: the nodes take turns, and each node's kicks step evenly through the cycle."""
    plan = []
    for index in range(kicks * len(nodes)):
        node = nodes[index % len(nodes)]
        turn = index // len(nodes)
        plan.append((node, start + index * spacing * period + (turn + 0.5) / kicks * period))
    return plan


def ring_isf(plus_edges, minus_edges, kicks, period, charge=KICK_CHARGE, width=KICK_WIDTH):
    """Phase of each kick from the ring's rising edge before it, and the ring's phase shift per charge (rad/C).

    The two runs take kicks of opposite sign, so their difference is twice the linear response and the second-order
    part cancels. The shift is read two cycles after the kick against the edge before it."""
    count = min(len(plus_edges), len(minus_edges))
    plus, minus = np.asarray(plus_edges[:count]), np.asarray(minus_edges[:count])
    middle, difference = (plus + minus) / 2, plus - minus
    phases, gammas = [], []
    for time in kicks:
        before = np.nonzero(middle < time)[0]
        if not len(before) or before[-1] + 2 >= count:
            raise JitterError(f"no ring edges around the kick at {time:.4e} s")
        last = before[-1]
        shift = (difference[last + 2] - difference[last]) / 2
        phases.append(((time + width / 2 - middle[last]) / period) % 1)
        gammas.append(-2 * math.pi / period * shift / charge)
    return np.array(phases), np.array(gammas)


def crossing_sensitivity(plus_crossings, minus_crossings, ring_edges, kicks, period, charge=KICK_CHARGE, width=KICK_WIDTH):
    """For kicks on a node outside the ring (the tap), the shift of that node's next rising crossing per charge (s/C),
    and the kick's phase from the ring's rising edge before it."""
    plus, minus = np.asarray(plus_crossings), np.asarray(minus_crossings)
    ring = np.asarray(ring_edges)
    phases, sensitivities = [], []
    for time in kicks:
        following = np.nonzero(plus > time)[0]
        before = np.nonzero(ring < time)[0]
        if not len(following) or not len(before):
            raise JitterError(f"no crossing after the kick at {time:.4e} s")
        after = following[0]
        near = minus[np.argmin(abs(minus - plus[after]))]
        sensitivities.append((plus[after] - near) / (2 * charge))
        phases.append(((time + width / 2 - ring[before[-1]]) / period) % 1)
    return np.array(phases), np.array(sensitivities)


# NOISE SPECTRA

def on_grid(phases, values, grid):
    """Periodic linear interpolation of values at phases onto grid, both in cycles."""
    order = np.argsort(phases)
    return np.interp(grid, np.asarray(phases)[order], np.asarray(values)[order], period=1.0)


def ring_phase_noise(gamma, white, rest, frequencies):
    """One-sided S_phi(f) of the ring from one node, (<Gamma^2 W> + <Gamma sqrt(S - W)>^2) / (2 pi f)^2.

    gamma (rad/C) and white (A^2/Hz) are sampled at evenly spaced phases of the cycle, and rest holds, for each phase,
    the part of its spectrum above the white level at each offset. White noise folds from every harmonic of the ISF,
    so it takes the mean square; the slow part moves alike over the cycle, so it takes the square of the mean."""
    rate = np.mean(gamma ** 2 * white) + np.mean(gamma[:, None] * np.sqrt(rest), axis=0) ** 2
    return rate / (2 * math.pi * np.asarray(frequencies)) ** 2


def crossing_time_noise(sensitivity, white, rest, period, reference_hz, frequencies):
    """One-sided PSD (s^2/Hz) of a non-accumulating crossing that the sampler reads once a reference period.

    White noise gives independent samples of variance T <h^2 W / 2>, spread flat up to fref/2, and the slow part of
    the spectrum moves every crossing alike, (T <h sqrt(S - W)>)^2."""
    variance = period * np.mean(sensitivity ** 2 * white / 2)
    slow = (period * np.mean(sensitivity[:, None] * np.sqrt(rest), axis=0)) ** 2
    return 2 * variance / reference_hz + slow * np.ones(len(frequencies))


# LOOP

def loop_for(parameters_path):
    parameters = Parameters.load(parameters_path)
    codes = model.loop_at(parameters, N_VALUE)
    loop = model.sampled_loop(parameters, N_VALUE, codes["band"], codes["m"], codes["trim"])
    return parameters, codes, loop


def offsets(points=400):
    return np.geomspace(OFFSET_LOW_HZ, OFFSET_HIGH_HZ, points)


def write_spectra(path, frequencies, sources):
    """Output phase noise of each source group, as L(f) in dBc/Hz, for the plot of phase noise by source."""
    names = [name for name in GROUPS if name in sources]
    with open(path, "w") as table:
        table.write("frequency_hz," + ",".join(f"{name}_dbc_hz" for name in names) + "\n")
        for index, frequency in enumerate(frequencies):
            levels = [10 * math.log10(max(sources[name][index] / 2, 1e-30)) for name in names]
            table.write(f"{frequency:.6e}," + ",".join(f"{level:.3f}" for level in levels) + "\n")


# DECKS

def ring_deck(setup, band, vctrl):
    """The vco with what loads its ring, CK and TAP: the sampler and the pfd held still with REF and DIV low, the
    dcc, and the divider's two input stages as kit devices (the counters behind them load nothing that the ring sees)."""
    vdd = setup.vdd
    body = [setup.includes(top=False), "vvdd vdd 0 {vdd}", "vbias_en en 0 dc {vdd}", "xbias vdd 0 en nbias pbias bias",
            "xvco vdd 0 nbias bypass vctrl band3 band2 band1 band0 ck tap vco", "vbypass bypass 0 dc 0",
            "xsspd vdd 0 ref tap sclk vs vdc sspd", "vref ref 0 dc 0",
            "xpfd vdd 0 sclk div vctrl band3 band2 band1 band0 nbias up dn inwin nstarve pfd", "vdiv div 0 dc 0",
            "xdcc vdd 0 nbias ck en far farb dccout dcc", "vfar far 0 dc 0", "vfarb farb 0 dc {vdd}",
            # Divider inputs: the CK inverter with the next one as its load, and the matched stage on TAP with its TAPI
            # inverter, at the divider's sizes.
            "xdck_p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2", "xdck_n ckb ck 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1",
            "xdckp_p ckp ckb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2", "xdckp_n ckp ckb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1",
            "xdtap_p tapb tap vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.7",
            "xdtap_n tapb tap tapb_s 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.5",
            "xdtap_s tapb_s nstarve 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1.5",
            "xdtapi_p tapi tapb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2", "xdtapi_n tapi tapb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1",
            f"vctrl vctrl 0 dc {vctrl:.6f}"]
    body += bit_sources("band", band, 4, vdd)
    return body + [setup.ring_start("")]


def kick_source(name, node, times, charge, width=KICK_WIDTH):
    """A current pulse of the given charge into node at each time."""
    points = ["0 0"]
    current = charge / width
    for time in times:
        points += [f"{time:.6e} 0", f"{time + 1e-13:.6e} {current:.6e}", f"{time + width:.6e} {current:.6e}",
                   f"{time + width + 1e-13:.6e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


KICKED = {"r1": "xvco.r1", "r2": "xvco.r2", "r3": "xvco.r3", "tap": "tap"}


def kicked_runs(setup, band, vctrl, guess_hz):
    """Two transients with kicks of opposite sign taking turns on the ring nodes and the tap, at 200 steps a cycle."""
    period = 1 / guess_hz
    plan = kick_times(6e-9, period, list(KICKED))
    stop = plan[-1][1] + (SPACING + 1) * period
    step = period / STEPS_PER_CYCLE
    tables = {}
    for sign, name in ((1, "kicks_plus"), (-1, "kicks_minus")):
        body = ring_deck(setup, band, vctrl)
        for node, net in KICKED.items():
            body.append(kick_source(f"ikick_{node}", net, [time for each, time in plan if each == node], sign * KICK_CHARGE))
        vectors = ["v(xvco.r1)", "v(xvco.r2)", "v(xvco.r3)", "v(tap)", "v(xvco.pb)", "v(xvco.nb)"]
        body += [TRANSIENT_OPTIONS, OSCILLATOR_SHUNT_OPTION, f".tran {step:.4e} {stop:.4e} 0 {step:.4e}", ".control", "run"]
        body += wrdata_block(f"{name}.txt", vectors) + [".endc"]
        setup.simulate(name, "\n".join(body))
        tables[name] = measure.read_wrdata(setup.folder / f"{name}.txt", ["time"] + vectors)
    return plan, tables


def bias_points(table, ring_edges, period, vdd, phases=NOISE_PHASES, before=6e-9):
    """Node voltages at evenly spaced phases of the last whole cycle before the first kick."""
    edges = np.asarray(ring_edges)
    start = edges[edges < before - period][-1]
    times = start + np.arange(phases) / phases * period
    nets = {"r1": "v(xvco.r1)", "r2": "v(xvco.r2)", "r3": "v(xvco.r3)", "tap": "v(tap)", "pb": "v(xvco.pb)", "nb": "v(xvco.nb)"}
    return [{name: float(np.interp(time, table["time"], table[vector])) for name, vector in nets.items()} for time in times]


def forced_ring_noise(setup, band, vctrl, points):
    """Short-circuit noise current into each ring node and the tap at each bias point, with PB and NB held by ideal
    sources so that the bias chain's own noise is left to its own deck."""
    vdd = setup.vdd
    body = [setup.includes(top=False), "vvdd vdd 0 {vdd}", "vbias_en en 0 dc {vdd}", "xbias vdd 0 en nbias pbias bias",
            "xvco vdd 0 nbias bypass vctrl band3 band2 band1 band0 ck tap vco", "vbypass bypass 0 dc 0", f"vctrl vctrl 0 dc {vctrl:.6f}"]
    body += bit_sources("band", band, 4, vdd) + held_probes(KICKED, points[0])
    body += [f"vheld_pb xvco.pb 0 dc {points[0]['pb']:.6f}", f"vheld_nb xvco.nb 0 dc {points[0]['nb']:.6f}"]
    return held_noise(setup, "ring_noise", body, KICKED, points, {name: f"vheld_{name}" for name in (*KICKED, "pb", "nb")})


def held_probes(nodes, levels):
    """Each node held at its level through a noiseless 1 Ohm probe, whose noise voltage then reads the current."""
    return [line for node, net in nodes.items()
            for line in (f"rprobe_{node} {net} {node}_held 1 noisy=0", f"vheld_{node} {node}_held 0 dc {levels[node]:.6f} ac 1")]


def held_noise(setup, name, body, nodes, levels, sources):
    """Noise current into each held node (A^2/Hz by frequency) at each set of levels, the sources set to them in turn.
    The default solver serves, since KLU breaks .noise."""
    body = body + [".control"]
    for index, level in enumerate(levels):
        body += [f"alter {source} dc = {level[key]:.6f}" for key, source in sources.items()]
        for node, net in nodes.items():
            body += [f"noise v({net}, {node}_held) vheld_{node} dec 10 1e3 1e9", "setplot noise1"]
            body += wrdata_block(f"{name}_{index}_{node}.txt", ["onoise_spectrum"]) + ["destroy all"]
    body.append(".endc")
    setup.simulate(name, "\n".join(body))
    spectra = {node: [] for node in nodes}
    for index in range(len(levels)):
        for node in nodes:
            table = measure.read_wrdata(setup.folder / f"{name}_{index}_{node}.txt", ["frequency", "onoise_spectrum"])
            spectra[node].append((table["frequency"], table["onoise_spectrum"] ** 2))
    return spectra


def read_at(frequencies, spectrum, frequency):
    return float(spectrum_on(np.array([frequency]), frequencies, spectrum)[0])


def spectrum_on(frequencies, table_frequencies, spectrum):
    """Log-log interpolation of a spectrum onto frequencies."""
    return np.exp(np.interp(np.log(frequencies), np.log(table_frequencies), np.log(spectrum)))


def bias_chain_noise(setup, band, vctrl, point):
    """Noise of the bias chain (reference, floor mirror, V-to-I and PB diode) referred to VCTRL, V^2/Hz, read at PB
    with the ring held at one bias point. The NB diode and its mirror are left out: their noise is not seen at PB, and
    adding NB's output would count PB's share twice."""
    vdd = setup.vdd
    body = [setup.includes(top=False), "vvdd vdd 0 {vdd}", "vbias_en en 0 dc {vdd}", "xbias vdd 0 en nbias pbias bias",
            "xvco vdd 0 nbias bypass vctrl band3 band2 band1 band0 ck tap vco", "vbypass bypass 0 dc 0", f"vctrl vctrl 0 dc {vctrl:.6f} ac 1"]
    body += bit_sources("band", band, 4, vdd)
    body += [f"vheld_{node} {net} 0 dc {point[node]:.6f}" for node, net in KICKED.items()]
    return noise_spectrum(setup, "bias_noise", body, "noise v(xvco.pb) vctrl dec 10 1e3 1e9", "inoise_spectrum")


def sampler_noise(setup, tap_level):
    """Integrated noise on the hold node while the sampler tracks a quiet tap, V^2 (its kT/C)."""
    body = [setup.includes(top=False), "vvdd vdd 0 {vdd}", "xsspd vdd 0 ref tap sclk vs vdc sspd", "vref ref 0 dc 0",
            f"vtap tap 0 dc {tap_level:.6f} ac 1", ".control", "noise v(xsspd.hold) vtap dec 10 1 1e12", "setplot noise2",
            "echo \"hold_noise_v = $&onoise_total\"", ".endc"]
    log = setup.simulate("sampler_noise", "\n".join(body))
    return measure_line(log, "hold_noise_v") ** 2


def sscp_noise(setup, vctrl, level, trim_code):
    """Output current noise of the conducting sscp into VCTRL held through a noiseless probe, A^2/Hz, with VS on VDC."""
    vdd = setup.vdd
    body = [setup.includes(top=False), "vvdd vdd 0 {vdd}", "vbias_en en 0 dc {vdd}", "xbias vdd 0 en nbias pbias bias",
            "xsscp vdd 0 nbias vs vdc pulse en trim4 trim3 trim2 trim1 trim0 vctrl sscp",
            f"vvs vs 0 dc {level:.6f}", f"vvdc vdc 0 dc {level:.6f}", "vpulse pulse 0 dc {vdd}",
            "rprobe vctrl vctrl_held 1 noisy=0", f"vheld vctrl_held 0 dc {vctrl:.6f} ac 1"]
    body += bit_sources("trim", trim_code, 5, vdd)
    return noise_spectrum(setup, "sscp_noise", body, "noise v(vctrl, vctrl_held) vheld dec 10 1e3 1e9", "onoise_spectrum")


def noise_spectrum(setup, name, body, analysis, vector):
    """One .noise analysis of a deck, and the squared spectrum it gives (V^2/Hz, or A^2/Hz through a 1 Ohm probe)."""
    body = body + [".control", analysis, "setplot noise1"] + wrdata_block(f"{name}.txt", [vector]) + [".endc"]
    setup.simulate(name, "\n".join(body))
    table = measure.read_wrdata(setup.folder / f"{name}.txt", ["frequency", vector])
    return table["frequency"], table[vector] ** 2


def measure_line(log, name):
    found = re.findall(rf"^{name} = (\S+)", log, re.M)
    if not found:
        raise JitterError(f"the log has no line {name}")
    return float(found[-1])


# ESTIMATE

def estimate(setup, parameters_path, temperature_c):
    """rms jitter from 10 kHz to 25 MHz at 1.2 GHz and N = 24, a model estimate from .noise and the impulse
    sensitivity function, with the loop's transfer from the fitted parameters at parameters_path.

    Returns the figures, the offsets, each group's output phase noise in lock, and each group's open-loop spectrum."""
    vdd = setup.vdd
    kelvin = temperature_c + 273.15
    parameters, codes, loop = loop_for(parameters_path)
    band, m_value, trim_code = codes["band"], codes["m"], codes["trim"]
    vctrl, kvco = model.lock_point(parameters, band, TARGET_HZ)
    print(f"{setup.corner}: band {band}, VCTRL {vctrl:.4f} V, M {m_value}, TRIM {trim_code} from {parameters_path}",
          file=sys.stderr)

    # SENSITIVITIES
    plan, tables = kicked_runs(setup, band, vctrl, TARGET_HZ)
    plus, minus = tables["kicks_plus"], tables["kicks_minus"]
    ring_plus = measure.crossings(plus["time"], plus["v(xvco.r1)"], vdd / 2, "rise")
    ring_minus = measure.crossings(minus["time"], minus["v(xvco.r1)"], vdd / 2, "rise")
    ring_hz = measure.frequency(ring_plus[ring_plus < plan[0][1]][1:])
    period = 1 / ring_hz
    grid = np.arange(NOISE_PHASES) / NOISE_PHASES
    gammas = {}
    for node in RING_NODES:
        phases, values = ring_isf(ring_plus, ring_minus, [time for each, time in plan if each == node], period)
        gammas[node] = on_grid(phases, values, grid)
    settled = plus["time"] > 3e-9
    tap = plus["v(tap)"]
    tap_level = float(np.mean(tap[settled]))
    middle = (tap[settled].max() + tap[settled].min()) / 2
    count = min(len(ring_plus), len(ring_minus))
    phases, values = crossing_sensitivity(measure.crossings(plus["time"], tap, middle, "rise"),
                                          measure.crossings(minus["time"], minus["v(tap)"], middle, "rise"),
                                          (ring_plus[:count] + ring_minus[:count]) / 2,
                                          [time for each, time in plan if each == "tap"], period)
    tap_sensitivity = on_grid(phases, values, grid)

    # DEVICE NOISE
    points = bias_points(plus, ring_plus, period, vdd)
    spectra = forced_ring_noise(setup, band, vctrl, points)
    frequencies = offsets()

    def split(node):
        """White level (A^2/Hz) at each phase, and the rest of each phase's spectrum at the offsets."""
        white = np.array([read_at(f, s, WHITE_HZ) for f, s in spectra[node]])
        rest = np.array([np.maximum(spectrum_on(frequencies, f, s) - level, 0.0) for (f, s), level in zip(spectra[node], white)])
        return white, rest

    ring = np.zeros_like(frequencies)
    for node in RING_NODES:
        ring += ring_phase_noise(gammas[node], *split(node), frequencies)
    tap_time = crossing_time_noise(tap_sensitivity, *split("tap"), period, parameters.reference_hz, frequencies)
    tap_phase = tap_time * (2 * math.pi * ring_hz) ** 2
    bias_f, bias_v = bias_chain_noise(setup, band, vctrl, points[0])
    bias = kvco ** 2 * spectrum_on(frequencies, bias_f, bias_v) / frequencies ** 2

    # IN-BAND SOURCES
    hold_v2 = sampler_noise(setup, tap_level)
    dvdphi = parameters.dvdphi(N_VALUE)
    sampler = 2 * hold_v2 / dvdphi ** 2 / parameters.reference_hz * np.ones_like(frequencies)
    sscp_f, sscp_i = sscp_noise(setup, vctrl, tap_level, trim_code)
    duty = m_value / N_VALUE
    sscp_white = read_at(sscp_f, sscp_i, WHITE_HZ)
    sscp_rest = np.maximum(spectrum_on(frequencies, sscp_f, sscp_i) - sscp_white, 0.0)
    kpd = model.detector_gain(parameters, N_VALUE, m_value, trim_code)
    sscp = (duty * sscp_white + duty ** 2 * sscp_rest) / kpd ** 2
    c1, c2, resistance = parameters.filter_c1_f, parameters.filter_c2_f, parameters.filter_r_ohm
    divider = (c1 / (c1 + c2)) ** 2 / (1 + (2 * math.pi * frequencies * resistance * c1 * c2 / (c1 + c2)) ** 2)
    resistor = kvco ** 2 * 4 * BOLTZMANN * kelvin * resistance * divider / frequencies ** 2

    reference = reference_buffer_time_noise(setup, tap_level, parameters.reference_hz, frequencies) * (2 * math.pi * ring_hz) ** 2

    # THROUGH THE LOOP
    open_loop = {"ring": ring, "tap": tap_phase, "bias": bias, "sampler": sampler, "sscp": sscp, "filter": resistor,
                 "reference": reference}
    sources = through_loop(open_loop, PASSES, loop, frequencies)
    rms_ps, shares = combine(sources, frequencies, ring_hz)
    found = {"rms_ps": rms_ps, "ring_hz": ring_hz, "band": band, "vctrl_v": vctrl,
             "ring_isf_rms": float(np.mean([np.sqrt(np.mean(gammas[node] ** 2)) for node in RING_NODES])),
             "hold_noise_uv": math.sqrt(hold_v2) * 1e6,
             "ring_free_dbc_1mhz": 10 * math.log10(float(np.interp(1e6, frequencies, ring)) / 2),
             "vco_free_dbc_1mhz": 10 * math.log10(float(np.interp(1e6, frequencies, ring + bias)) / 2)}
    found |= {f"share_{name}_pct": share * 100 for name, share in shares.items()}
    found |= {f"alone_{name}_ps": math.sqrt(share) * rms_ps for name, share in shares.items()}
    return found, frequencies, sources, open_loop


# REFERENCE BUFFER

BUFFER_NODES = {"a": "xsspd.a", "sclk": "sclk", "sclkb": "xsspd.sclkb"}
BUFFER_PERIOD = 4e-9  # reference edges of the kick runs, far faster than 50 MHz so that one run holds every kick
BUFFER_WINDOW = (-0.1e-9, 0.4e-9)  # kicks from before REF's rising edge to past SCLK's
BUFFER_STEP = 2e-12


def buffer_runs(setup, tap_level, kicks=KICKS):
    """SCLK's rising crossing against kicks of both signs on the sampler's clock buffer, one kick after each REF edge,
    with REF driven through 50 Ohm with 200 ps edges as in the loop decks. The nodes take turns."""
    plan = []
    for index in range(kicks * len(BUFFER_NODES)):
        node = list(BUFFER_NODES)[index % len(BUFFER_NODES)]
        offset = BUFFER_WINDOW[0] + (index // len(BUFFER_NODES) + 0.5) / kicks * (BUFFER_WINDOW[1] - BUFFER_WINDOW[0])
        plan.append((node, index, (index + 1) * BUFFER_PERIOD + offset))
    stop = (len(plan) + 1.5) * BUFFER_PERIOD
    half = BUFFER_PERIOD / 2
    tables = {}
    for sign, name in ((1, "buffer_plus"), (-1, "buffer_minus")):
        body = [setup.includes(top=False), "vvdd vdd 0 {vdd}", "xsspd vdd 0 ref tap sclk vs vdc sspd",
                f"vrefsource refsource 0 pulse(0 {{vdd}} {BUFFER_PERIOD - 100e-12:.6e} 200p 200p {half - 200e-12:.6e} {BUFFER_PERIOD:.6e})",
                "rref refsource ref 50", f"vtap tap 0 dc {tap_level:.6f}"]
        for node, net in BUFFER_NODES.items():
            body.append(kick_source(f"ikick_{node}", net, [time for each, _, time in plan if each == node], sign * KICK_CHARGE))
        vectors = ["v(ref)", "v(xsspd.a)", "v(sclk)", "v(xsspd.sclkb)"]
        body += [".option klu", f".tran {BUFFER_STEP:.4e} {stop:.4e} 0 {BUFFER_STEP:.4e}", ".control", "run"]
        body += wrdata_block(f"{name}.txt", vectors) + [".endc"]
        setup.simulate(name, "\n".join(body))
        tables[name] = measure.read_wrdata(setup.folder / f"{name}.txt", ["time"] + vectors)
    return plan, tables


def buffer_noise(setup, tap_level, table, times):
    """Short-circuit noise current into each buffer node at the given instants of a REF edge, A^2/Hz by frequency."""
    levels = [{node: float(np.interp(time, table["time"], table[f"v({net})"])) for node, net in BUFFER_NODES.items()}
              | {"ref": float(np.interp(time, table["time"], table["v(ref)"]))} for time in times]
    body = [setup.includes(top=False), "vvdd vdd 0 {vdd}", "xsspd vdd 0 ref tap sclk vs vdc sspd",
            f"vref ref 0 dc {levels[0]['ref']:.6f}", f"vtap tap 0 dc {tap_level:.6f}"] + held_probes(BUFFER_NODES, levels[0])
    sources = {node: f"vheld_{node}" for node in BUFFER_NODES} | {"ref": "vref"}
    return held_noise(setup, "buffer_noise", body, BUFFER_NODES, levels, sources)


def reference_buffer_time_noise(setup, tap_level, reference_hz, frequencies):
    """One-sided PSD (s^2/Hz) of the sampling instant from the buffer's own noise, once a reference period."""
    vdd = setup.vdd
    plan, tables = buffer_runs(setup, tap_level)
    plus, minus = tables["buffer_plus"], tables["buffer_minus"]
    rising_plus = measure.crossings(plus["time"], plus["v(sclk)"], vdd / 2, "rise")
    rising_minus = measure.crossings(minus["time"], minus["v(sclk)"], vdd / 2, "rise")
    width = BUFFER_WINDOW[1] - BUFFER_WINDOW[0]
    grid = BUFFER_WINDOW[0] + (np.arange(NOISE_PHASES) + 0.5) / NOISE_PHASES * width
    spectra = buffer_noise(setup, tap_level, plus, BUFFER_PERIOD + grid)
    total = np.zeros(len(frequencies))
    for node in BUFFER_NODES:
        offsets_s, sensitivities = [], []
        for each, index, time in plan:
            if each != node:
                continue
            edge = (index + 1) * BUFFER_PERIOD
            after_plus = rising_plus[(rising_plus > edge - 0.2e-9) & (rising_plus < edge + 1e-9)]
            after_minus = rising_minus[(rising_minus > edge - 0.2e-9) & (rising_minus < edge + 1e-9)]
            if len(after_plus) != 1 or len(after_minus) != 1:
                raise JitterError(f"SCLK gave {len(after_plus)} and {len(after_minus)} rising edges after REF's at {edge:.4e} s")
            offsets_s.append(time + KICK_WIDTH / 2 - edge)
            sensitivities.append((after_plus[0] - after_minus[0]) / (2 * KICK_CHARGE))
        sensitivity = np.interp(grid, offsets_s, sensitivities)
        white = np.array([read_at(f, s, WHITE_HZ) for f, s in spectra[node]])
        rest = np.array([np.maximum(spectrum_on(frequencies, f, s) - level, 0.0) for (f, s), level in zip(spectra[node], white)])
        variance = width * np.mean(sensitivity ** 2 * white / 2)
        slow = (width * np.mean(sensitivity[:, None] * np.sqrt(rest), axis=0)) ** 2
        total += 2 * variance / reference_hz + slow
    return total


# BENCH

def run(setup):
    """The jitter row is the specification's at the slow corner only, so other corners print no estimate."""
    if setup.corner != CORNER:
        print(f"{setup.corner}: no jitter estimate, its row is judged at {CORNER} only", file=sys.stderr)
        return {}
    temperature = float(os.environ.get("SIGNOFF_TEMP", corners.corner(setup.corner)["temp"]))
    parameters_path = ROOT / "tests" / "cases" / f"parameters_{setup.corner}.json"
    found, frequencies, sources, open_loop = estimate(setup, parameters_path, temperature)
    write_spectra(setup.folder / "phase_noise.csv", frequencies, sources)
    write_sources(setup.folder / "jitter_sources.csv", frequencies, open_loop, found["ring_hz"], SOURCES_COMMAND)
    return found
