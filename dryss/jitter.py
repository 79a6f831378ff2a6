import math
import os
import re
import sys

import numpy as np

from . import corners, measure, model, spice
from .decks import OSCILLATOR_SHUNT_OPTION, ROOT, TRANSIENT_OPTIONS, bit_sources, divider_front, wrdata_block
from .parameters import WINDOW, Parameters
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
TAP_CROSSINGS = 3  # tap crossings read after each kick, all before the next kick
BIAS_STEP = 5e-3  # PB or NB moved either way for the ring's sensitivity to it
BIAS_CYCLES = 8  # ring cycles at each step
SOURCES_COMMAND = "python3 -m dryss.bench jitter --corner ss"
SECANT_RUNS = 3  # short ring runs at most, to set VCTRL
SECANT_TOLERANCE = 1e-3  # relative frequency error that ends the secant
SECANT_START = 3e-9  # ring start transient, skipped
SECANT_CYCLES = 10  # target cycles read after the start
SECANT_DRIFT = 2e-4  # largest relative change from the first half of a run's cycles to the second
FREQUENCY_LIMIT = 5e-3  # largest relative error of the kicked run's ring
# The ring deck's operating point falls back to ngspice's transient one, whose 200 ns of ring cycles cost about 20 s a
# run. The secant's runs cut it to 60 ns. At ss that read the ring up to about 100 ppm slow against 200 ns, and 20 ns
# read it 0.16% slow and still rising.
SECANT_OPTRAN = "optran 1 1 1 5n 60n 0"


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


def tap_shifts(plus_crossings, minus_crossings, plus_ring, minus_ring, kicks, period, charge=KICK_CHARGE, width=KICK_WIDTH,
               following=TAP_CROSSINGS):
    """For kicks on the tap, which is not in the ring: the kick's phase from the ring's rising edge before it, the
    shift per charge (s/C) of the tap's rising crossing against R1's rising edge, summed over the crossings that follow
    the kick, and the same reading of the last crossing before the kick, with no kick between (the floor).

    TAP and R1 both follow R3's falling edge, so the tap's delay from R1's edge drops the ring's phase, which the
    ring's ISF on TAP carries, and the shifts are read against the crossing before the kick. Each run's tap crossing is
    the one nearest its R1 edge plus the tap's delay, so that a glitch from a kick on the tap's falling edge is not
    read as a crossing."""
    count = min(len(plus_ring), len(minus_ring))
    plus_ring, minus_ring = np.asarray(plus_ring[:count]), np.asarray(minus_ring[:count])

    def paired(crossings, ring):
        crossings = np.asarray(crossings)
        delay = np.median([crossings[crossings > edge][0] - edge for edge in ring if np.any(crossings > edge)])
        return crossings[np.argmin(abs(crossings[None, :] - (ring + delay)[:, None]), axis=1)]

    plus, minus = paired(plus_crossings, plus_ring), paired(minus_crossings, minus_ring)
    difference = ((plus - plus_ring) - (minus - minus_ring)) / (2 * charge)
    middle, ring = (plus + minus) / 2, (plus_ring + minus_ring) / 2
    phases, shifts, floor = [], [], []
    for time in kicks:
        before, edges = np.nonzero(middle < time)[0], np.nonzero(ring < time)[0]
        if len(before) < 2 or before[-1] + following >= count:
            raise JitterError(f"no tap crossings around the kick at {time:.4e} s")
        last = before[-1]
        shifts.append(np.sum(difference[last + 1:last + 1 + following] - difference[last]))
        floor.append(difference[last] - difference[last - 1])
        phases.append(((time + width / 2 - ring[edges[-1]]) / period) % 1)
    return np.array(phases), np.array(shifts), np.array(floor)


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
    """The vco with what loads its ring, CK and TAP: the sampler and the pfd held still with REF and DIV low, the dcc,
    and the divider's input stages taken from its netlist (the counters behind them load nothing that the ring sees)."""
    vdd = setup.vdd
    body = [setup.includes(top=False), "vvdd vdd 0 {vdd}", "vbias_en en 0 dc {vdd}", "xbias vdd 0 en nbias pbias bias",
            "xvco vdd 0 nbias bypass vctrl band3 band2 band1 band0 ck tap vco",
            # This deck's operating point falls back to the transient one, which cannot settle the ring bias's filter,
            # so BYPASS holds the filter's capacitor on its reference. The noise decks keep the filter in.
            "vbypass bypass 0 dc {vdd}",
            "xsspd vdd 0 ref tap sclk vs vdc sspd", "vref ref 0 dc 0",
            "xpfd vdd 0 sclk div vctrl band3 band2 band1 band0 nbias up dn inwin nstarve pfd", "vdiv div 0 dc 0",
            "xdcc vdd 0 nbias ck en far farb dccout dcc", "vfar far 0 dc 0", "vfarb farb 0 dc {vdd}",
            # The kicked runs start from the transient operating point's 200 ns of ring cycles, settled, which DIV
            # held low brings about. With DIV high the operating point converges and the ring starts unsettled.
            *divider_front(setup), "xdivider vdd 0 ck tap nstarve divider_front",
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
        vectors = ["v(xvco.r1)", "v(xvco.r2)", "v(xvco.r3)", "v(tap)", "v(xvco.pb)", "v(xvco.nb)", "v(ck)"]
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
    body += [f"vheld_pb xvco.pb 0 dc {points[0]['pb']:.6f}", f"vheld_nb xvco.nb 0 dc {points[0]['nb']:.6f}",
             setup.ring_bias_nodeset()]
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


def white_and_rest(spectra, frequencies):
    """White level (A^2/Hz) of each of a node's spectra, one a phase, and the rest of each spectrum at the offsets."""
    white = np.array([read_at(f, s, WHITE_HZ) for f, s in spectra])
    return white, np.array([np.maximum(spectrum_on(frequencies, f, s) - level, 0.0) for (f, s), level in zip(spectra, white)])


def read_at(frequencies, spectrum, frequency):
    return float(spectrum_on(np.array([frequency]), frequencies, spectrum)[0])


def spectrum_on(frequencies, table_frequencies, spectrum):
    """Log-log interpolation of a spectrum onto frequencies."""
    return np.exp(np.interp(np.log(frequencies), np.log(table_frequencies), np.log(spectrum)))


def bias_sensitivities(setup, band, vctrl, levels, guess_hz):
    """The ring's frequency sensitivity to PB and to NB (Hz/V), from one run of the loaded ring with PB and NB held by
    sources at their operating levels and one of them moved by BIAS_STEP either way in turn.

    The steps come in the order +, -, -, + for each gate, so that the ring's slow drift after its start cancels, and
    one run spares the operating point that each of separate runs would take."""
    period = 1 / guess_hz
    steps = [(node, sign) for node in ("pb", "nb") for sign in (1, -1, -1, 1)]
    length = BIAS_CYCLES * period
    start = 6e-9
    waves = {}
    for node in ("pb", "nb"):
        points = [f"0 {levels[node]:.6f}"]
        for index, (each, sign) in enumerate(steps):
            level = levels[node] + (sign * BIAS_STEP if each == node else 0.0)
            points += [f"{start + index * length + 10e-12:.6e} {level:.6f}", f"{start + (index + 1) * length:.6e} {level:.6f}"]
        waves[node] = f"vheld_{node} xvco.{node} 0 pwl({' '.join(points)})"
    stop = start + len(steps) * length
    step = spice.maxstep(guess_hz)
    body = ring_deck(setup, band, vctrl) + list(waves.values())
    body += [TRANSIENT_OPTIONS, OSCILLATOR_SHUNT_OPTION, f".tran {step:.4e} {stop:.4e} 0 {step:.4e}", ".control", "run"]
    setup.simulate("bias_steps", "\n".join(body + wrdata_block("bias_steps.txt", ["v(ck)"]) + [".endc"]))
    table = measure.read_wrdata(setup.folder / "bias_steps.txt", ["time", "v(ck)"])
    rising = measure.crossings(table["time"], table["v(ck)"], setup.vdd / 2, "rise")
    found = {"pb": 0.0, "nb": 0.0}
    for index, (node, sign) in enumerate(steps):
        # The ring takes a cycle or two to settle on each step.
        inside = rising[(rising > start + index * length + 2 * period) & (rising < start + (index + 1) * length)]
        found[node] += sign * measure.frequency(inside) / (4 * BIAS_STEP)
    # PB gates the starving pfets and NB the starving nfets, so more PB slows the ring and more NB speeds it.
    if not found["pb"] < 0 < found["nb"]:
        raise JitterError(f"the ring's sensitivities to PB and NB, {found['pb']:.4e} and {found['nb']:.4e} Hz/V, do not "
                          f"have the signs of a starved ring")
    return found


def bias_frequency_noise(setup, band, vctrl, sensitivities):
    """Frequency noise of the ring from its bias, Hz^2/Hz, as .noise of a noiseless sum a V(PB) + b V(NB) with the
    ring's sensitivities a and b, which keeps the correlation of the two gates' noise. The ring is left at its
    balanced operating point, which the gates' low-frequency noise does not see."""
    vdd = setup.vdd
    body = [setup.includes(top=False), "vvdd vdd 0 {vdd}", "vbias_en en 0 dc {vdd}", "xbias vdd 0 en nbias pbias bias",
            "xvco vdd 0 nbias bypass vctrl band3 band2 band1 band0 ck tap vco", "vbypass bypass 0 dc 0", f"vctrl vctrl 0 dc {vctrl:.6f} ac 1"]
    body += bit_sources("band", band, 4, vdd) + [setup.ring_bias_nodeset()]
    return summed_noise(setup, "bias_noise", body, {f"xvco.{node}": value for node, value in sensitivities.items()}, "vctrl")


def summed_noise(setup, name, body, weights, source):
    """Output noise of a noiseless weighted sum of node voltages, squared, by frequency, with source as the input."""
    terms = " + ".join(f"({weight:.8e}) * v({net})" for net, weight in weights.items())
    return noise_spectrum(setup, name, body + [f"bsum weighted_sum 0 v = {terms}"],
                          f"noise v(weighted_sum) {source} dec 10 1e3 1e9", "onoise_spectrum")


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


# VCTRL

def ring_frequency(setup, band, vctrl, name):
    """Frequency of the loaded ring at vctrl, from R1's rising crossings after its start, at 50 steps a cycle of the
    target."""
    step = spice.maxstep(TARGET_HZ)
    stop = SECANT_START + SECANT_CYCLES / TARGET_HZ
    body = ring_deck(setup, band, vctrl)
    body += [TRANSIENT_OPTIONS, OSCILLATOR_SHUNT_OPTION, f".tran {step:.4e} {stop:.4e} 0 {step:.4e}", ".control",
             SECANT_OPTRAN, "run"]
    setup.simulate(name, "\n".join(body + wrdata_block(f"{name}.txt", ["v(xvco.r1)"]) + [".endc"]))
    table = measure.read_wrdata(setup.folder / f"{name}.txt", ["time", "v(xvco.r1)"])
    rising = measure.crossings(table["time"], table["v(xvco.r1)"], setup.vdd / 2, "rise")
    rising = rising[rising > SECANT_START]
    if len(rising) < 6:
        raise JitterError(f"{name}: the ring gave {len(rising)} rising edges after {SECANT_START * 1e9:.0f} ns at VCTRL "
                          f"{vctrl:.4f} V")
    half = len(rising) // 2
    drift = measure.frequency(rising[half:]) / measure.frequency(rising[:half + 1]) - 1
    if abs(drift) > SECANT_DRIFT:
        raise JitterError(f"{name}: the ring moved {drift * 100:+.3f}% from the first half of its cycles to the second at "
                          f"VCTRL {vctrl:.4f} V, still settling from its start")
    return measure.frequency(rising)


def secant_vctrl(setup, band, vctrl, kvco):
    """VCTRL that puts the simulated ring at TARGET_HZ, by a secant from the parameter set's lock point and Kvco.

    Returns the VCTRL of the run nearest the target, its frequency and the number of runs. The parameter set comes
    from the blocks bench, so its lock point misses a ring that differs from the one it was fitted on."""
    low, high = WINDOW[0] * setup.vdd, WINDOW[1] * setup.vdd
    slope = kvco
    points = []
    while True:
        if not low <= vctrl <= high:
            raise JitterError(f"the secant asks VCTRL {vctrl:.4f} V for {TARGET_HZ / 1e9:.1f} GHz, outside the tuning "
                              f"window {low:.3f} to {high:.3f} V")
        found = ring_frequency(setup, band, vctrl, f"vctrl{len(points)}")
        error = found / TARGET_HZ - 1
        print(f"{setup.corner}: secant run {len(points)}, VCTRL {vctrl:.4f} V, ring {found / 1e9:.5f} GHz "
              f"({error * 100:+.3f}%)", file=sys.stderr)
        points.append((vctrl, found))
        if abs(error) <= SECANT_TOLERANCE or len(points) == SECANT_RUNS:
            break
        if len(points) > 1:
            (first_v, first_hz), (last_v, last_hz) = points[-2:]
            slope = (last_hz - first_hz) / (last_v - first_v)
        if not slope > 0:
            raise JitterError(f"the ring's frequency does not rise with VCTRL near {vctrl:.4f} V ({slope:.4e} Hz/V)")
        vctrl -= (found - TARGET_HZ) / slope
    vctrl, found = min(points, key=lambda point: abs(point[1] - TARGET_HZ))
    error = found / TARGET_HZ - 1
    if abs(error) > FREQUENCY_LIMIT:
        raise JitterError(f"after {len(points)} secant runs the ring is {error * 100:+.3f}% from {TARGET_HZ / 1e9:.1f} GHz "
                          f"at best, at VCTRL {vctrl:.4f} V")
    if abs(error) > SECANT_TOLERANCE:
        print(f"{setup.corner}: the secant ends {error * 100:+.3f}% from target, outside its "
              f"{SECANT_TOLERANCE * 100:.1f}%", file=sys.stderr)
    return vctrl, found, len(points)


# ESTIMATE

def estimate(setup, parameters_path, temperature_c):
    """rms jitter from 10 kHz to 25 MHz at 1.2 GHz and N = 24, a model estimate from .noise and the impulse
    sensitivity function, with the loop's transfer from the fitted parameters at parameters_path. VCTRL comes from a
    secant on the simulated ring, started at the parameter set's lock point.

    Returns the figures, the offsets, each group's output phase noise in lock, and each group's open-loop spectrum."""
    vdd = setup.vdd
    kelvin = temperature_c + 273.15
    parameters, codes, loop = loop_for(parameters_path)
    band, m_value, trim_code = codes["band"], codes["m"], codes["trim"]
    start, kvco = model.lock_point(parameters, band, TARGET_HZ)
    print(f"{setup.corner}: band {band}, VCTRL {start:.4f} V, M {m_value}, TRIM {trim_code} from {parameters_path}",
          file=sys.stderr)

    # VCTRL
    vctrl, secant_hz, vctrl_runs = secant_vctrl(setup, band, start, kvco)
    print(f"{setup.corner}: VCTRL {vctrl:.4f} V from the secant ({vctrl_runs} of at most {SECANT_RUNS} runs), "
          f"{start:.4f} V from the model", file=sys.stderr)

    # SENSITIVITIES
    plan, tables = kicked_runs(setup, band, vctrl, TARGET_HZ)
    plus, minus = tables["kicks_plus"], tables["kicks_minus"]
    ring_plus = measure.crossings(plus["time"], plus["v(xvco.r1)"], vdd / 2, "rise")
    ring_minus = measure.crossings(minus["time"], minus["v(xvco.r1)"], vdd / 2, "rise")
    ring_hz = measure.frequency(ring_plus[ring_plus < plan[0][1]][1:])
    ring_offset = ring_hz / TARGET_HZ - 1
    if abs(ring_offset) > FREQUENCY_LIMIT:
        raise JitterError(f"the kicked run's ring is at {ring_hz / 1e9:.5f} GHz, {ring_offset * 100:+.3f}% from "
                          f"{TARGET_HZ / 1e9:.1f} GHz, beyond {FREQUENCY_LIMIT * 100:.1f}% (the secant read "
                          f"{secant_hz / 1e9:.5f} GHz at VCTRL {vctrl:.4f} V)")
    period = 1 / ring_hz
    grid = np.arange(NOISE_PHASES) / NOISE_PHASES
    # The tap's kicks move the ring a little as well, through the tap stage's gate to R3, so TAP has an ISF too.
    gammas = {}
    for node in (*RING_NODES, "tap"):
        phases, values = ring_isf(ring_plus, ring_minus, [time for each, time in plan if each == node], period)
        gammas[node] = on_grid(phases, values, grid)
    settled = plus["time"] > 3e-9
    tap = plus["v(tap)"]
    tap_level = float(np.mean(tap[settled]))
    middle = (tap[settled].max() + tap[settled].min()) / 2
    phases, values, floor = tap_shifts(measure.crossings(plus["time"], tap, middle, "rise"),
                                       measure.crossings(minus["time"], minus["v(tap)"], middle, "rise"),
                                       ring_plus, ring_minus, [time for each, time in plan if each == "tap"], period)
    tap_sensitivity, tap_floor = on_grid(phases, values, grid), on_grid(phases, floor, grid)
    clock = clock_shape(plus, vdd, period, 3e-9)

    # DEVICE NOISE
    points = bias_points(plus, ring_plus, period, vdd)
    spectra = forced_ring_noise(setup, band, vctrl, points)
    frequencies = offsets()

    ring = np.zeros_like(frequencies)
    for node in (*RING_NODES, "tap"):
        ring += ring_phase_noise(gammas[node], *white_and_rest(spectra[node], frequencies), frequencies)
    to_phase = (2 * math.pi * ring_hz) ** 2
    tap_phase = crossing_time_noise(tap_sensitivity, *white_and_rest(spectra["tap"], frequencies), period, parameters.reference_hz, frequencies) * to_phase
    floor_phase = crossing_time_noise(tap_floor, *white_and_rest(spectra["tap"], frequencies), period, parameters.reference_hz, frequencies) * to_phase

    # BIAS
    levels = {node: float(np.mean([point[node] for point in points])) for node in ("pb", "nb")}
    sensitivities = bias_sensitivities(setup, band, vctrl, levels, ring_hz)
    bias_f, bias_hz2 = bias_frequency_noise(setup, band, vctrl, sensitivities)
    bias = spectrum_on(frequencies, bias_f, bias_hz2) / frequencies ** 2

    # DCC AND SPINE
    spine_time, gains = spine_time_noise(setup, clock, frequencies)
    spine = spine_time * to_phase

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
    # The filter resistor's noise takes the model's Kvco, as the loop's transfer does.
    resistor = kvco ** 2 * 4 * BOLTZMANN * kelvin * resistance * divider / frequencies ** 2

    reference = reference_buffer_time_noise(setup, tap_level, parameters.reference_hz, frequencies) * to_phase

    # THROUGH THE LOOP
    open_loop = {"ring": ring, "tap": tap_phase, "bias": bias, "sampler": sampler, "sscp": sscp, "filter": resistor,
                 "reference": reference, "dcc_spine": spine}
    sources = through_loop(open_loop, PASSES, loop, frequencies)
    rms_ps, shares = combine(sources, frequencies, ring_hz)
    floor_ps, _ = combine(through_loop({"tap": floor_phase}, PASSES, loop, frequencies), frequencies, ring_hz)
    found = {"rms_ps": rms_ps, "ring_hz": ring_hz, "ring_offset_pct": ring_offset * 100, "band": band, "vctrl_v": vctrl,
             "vctrl_runs": vctrl_runs,
             "ring_isf_rms": float(np.mean([np.sqrt(np.mean(gammas[node] ** 2)) for node in RING_NODES])),
             "tap_floor_ps": floor_ps,
             "pb_mhz_per_v": sensitivities["pb"] / 1e6, "nb_mhz_per_v": sensitivities["nb"] / 1e6,
             "dcc_rise_ps_per_mv": gains["rise"][0] * 1e9,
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
        white, rest = white_and_rest(spectra[node], frequencies)
        variance = width * np.mean(sensitivity ** 2 * white / 2)
        slow = (width * np.mean(sensitivity[:, None] * np.sqrt(rest), axis=0)) ** 2
        total += 2 * variance / reference_hz + slow
    return total


# DCC AND SPINE

# Each node's charge moves it by about 20 mV.
SPINE_NODES = {"stage1": "xdcc.stage1", "stage2": "xdcc.stage2", "buffer": "xdcc.buffer", "dcc_out": "dcc_out",
               "drive1": "xspine.drive1", "drive2": "xspine.drive2", "drive3": "xspine.drive3", "near": "spine_near"}
SPINE_CHARGES = {"stage1": 0.1e-15, "stage2": 0.1e-15, "buffer": 0.1e-15, "dcc_out": 0.2e-15, "drive1": 0.3e-15,
                 "drive2": 1e-15, "drive3": 4e-15, "near": 10e-15}
# VC sets the far end's rising edge and VMID its falling edge. VC's kick goes onto C3's side of RZ, the integrator's
# state, because on VC itself only CP holds the charge and the spike stalls the far end.
DCC_SLOW = {"vc": "xdcc.vcap", "vmid": "xdcc.vmid"}
SLOW_CHARGE = 10e-15
SLOW_KICKS = 1  # on each slow node, after the fast kicks
SLOW_SPACING = 30e-9
SPINE_START = 20e-9


def clock_shape(table, vdd, period, start):
    """The period, and CK's high time at mid-supply and 0 to 100% rise and fall times from its 10 to 90% ones, as
    medians over its cycles after start, which the ring's kicks move only now and then."""
    time, clock = table["time"], table["v(ck)"]
    edges = {(level, edge): measure.crossings(time, clock, level * vdd, edge) for level in (0.1, 0.5, 0.9) for edge in ("rise", "fall")}
    edges = {key: found[found > start] for key, found in edges.items()}
    if min(len(found) for found in edges.values()) < 3:
        raise JitterError(f"CK has under three whole cycles after {start:.3e} s")

    def median_time(first, second):
        return np.median([edges[second][edges[second] > each][0] - each for each in edges[first][:-1]])

    high = median_time((0.5, "rise"), (0.5, "fall"))
    return period, high, median_time((0.1, "rise"), (0.9, "rise")) / 0.8, median_time((0.9, "fall"), (0.1, "fall")) / 0.8


def spine_deck(setup, clock_source):
    """The dcc and the spine buffer driving the core's spine wire, the dcc sensing the far end."""
    wire = [re.sub(r"\bVSS\b", "0", line) for line in (ROOT / "spice/dryss.spice").read_text().splitlines()
            if re.match(r"[rc]wire\d", line)]
    return [setup.includes(top=False), "vvdd vdd 0 {vdd}", "vbias_en en 0 dc {vdd}", "xbias vdd 0 en nbias pbias bias",
            clock_source, "xdcc vdd 0 nbias ck en spine_far spine_farb dcc_out dcc",
            "xspine vdd 0 dcc_out spine_near spine_far spine_farb spine", *wire]


def spine_runs(setup, clock):
    """Two transients with kicks of opposite sign taking turns on the dcc's and the spine buffer's nodes three cycles
    apart, and then on the dcc's slow nodes, at 200 steps a cycle."""
    period, high, rise, fall = clock
    vdd = setup.vdd
    plan = kick_times(SPINE_START, period, list(SPINE_NODES))
    start = plan[-1][1] + (SPACING + 1) * period
    slow = [(list(DCC_SLOW)[index % len(DCC_SLOW)], start + index * SLOW_SPACING) for index in range(SLOW_KICKS * len(DCC_SLOW))]
    stop = slow[-1][1] + 4 * period
    step = period / STEPS_PER_CYCLE
    # A clean CK of the vco's period, high time and edges.
    source = f"vck ck 0 pulse(0 {{vdd}} {period / 2:.6e} {rise:.6e} {fall:.6e} {high - (rise + fall) / 2:.6e} {period:.6e})"
    vectors = ["v(ck)", "v(spine_far)", "v(spine_farb)", "v(xdcc.vc)", "v(xdcc.vmid)"] + [f"v({net})" for net in SPINE_NODES.values()]
    tables = {}
    for sign, name in ((1, "spine_plus"), (-1, "spine_minus")):
        body = spine_deck(setup, source)
        body.append(f".ic v(xdcc.vc)={0.6 * vdd:.6f} v(xdcc.sense_avg)={vdd / 2:.6f} v(xdcc.senseb_avg)={vdd / 2:.6f}")
        for node, net in SPINE_NODES.items():
            body.append(kick_source(f"ikick_{node}", net, [time for each, time in plan if each == node], sign * SPINE_CHARGES[node]))
        for node, net in DCC_SLOW.items():
            body.append(kick_source(f"ikick_{node}", net, [time for each, time in slow if each == node], sign * SLOW_CHARGE))
        body += [TRANSIENT_OPTIONS, f".tran {step:.4e} {stop:.4e} 0 {step:.4e}", ".control", "run"]
        body += wrdata_block(f"{name}.txt", vectors) + [".endc"]
        setup.simulate(name, "\n".join(body))
        tables[name] = measure.read_wrdata(setup.folder / f"{name}.txt", ["time"] + vectors)
    return plan, slow, tables


def edge_shifts(plus_crossings, minus_crossings, clock_edges, kicks, charge, period, width=KICK_WIDTH):
    """For kicks on the clock path, the kick's phase from CK's rising edge before it and the shift per charge (s/C) of
    the far end's next two crossings, summed, against the last crossing before it.

    The chain's delay passes a cycle, so the edge that a kick moves may reach the far end at the second crossing."""
    count = min(len(plus_crossings), len(minus_crossings))
    plus, minus = np.asarray(plus_crossings[:count]), np.asarray(minus_crossings[:count])
    middle, difference = (plus + minus) / 2, (plus - minus) / 2
    phases, shifts = [], []
    for time in kicks:
        before, edges = np.nonzero(middle <= time)[0], np.nonzero(np.asarray(clock_edges) < time)[0]
        after = np.nonzero(middle > time)[0][:2]
        if not len(before) or not len(edges) or len(after) != 2:
            raise JitterError(f"no far-end crossings around the kick at {time:.4e} s")
        shifts.append(np.sum(difference[after] - difference[before[-1]]) / charge)
        phases.append(((time + width / 2 - clock_edges[edges[-1]]) / period) % 1)
    return np.array(phases), np.array(shifts)


def slow_gains(plus, minus, kicks, period, vdd):
    """From the kicks on VC and VMID: the far end's rising edge per volt of VC and falling edge per volt of VMID (s/V),
    and the change of the far end's and its complement's averages per second of each edge's shift.

    Each reading compares the cycle before a kick with the third cycle after it, when the edge that the kick moves
    has reached the far end and the dcc's loop has barely answered, less the drift of the two cycles before the kick,
    which the loop's ringing from the kicks before it leaves."""
    edges = {(run, edge): measure.crossings(table["time"], table["v(spine_far)"], vdd / 2, edge)
             for run, table in (("plus", plus), ("minus", minus)) for edge in ("rise", "fall")}

    def mean(table, vector, begin):
        inside = (table["time"] >= begin) & (table["time"] <= begin + period)
        return np.trapezoid(table[vector][inside], table["time"][inside]) / (table["time"][inside][-1] - table["time"][inside][0])

    def change(reading, time):
        before = reading(time - period)
        return (reading(time + 2 * period) - before - 3 * (before - reading(time - 2 * period))) / 2

    found = {}
    for node, edge in (("vc", "rise"), ("vmid", "fall")):
        readings = []
        for time in [time for each, time in kicks if each == node]:
            step = change(lambda begin: mean(plus, f"v(xdcc.{node})", begin) - mean(minus, f"v(xdcc.{node})", begin), time)

            def crossing(begin):
                plus_edges, minus_edges = edges[("plus", edge)], edges[("minus", edge)]
                return (plus_edges[(plus_edges > begin) & (plus_edges <= begin + period)][0]
                        - minus_edges[(minus_edges > begin) & (minus_edges <= begin + period)][0])

            shift = change(crossing, time)
            averages = [change(lambda begin: mean(plus, vector, begin) - mean(minus, vector, begin), time) / shift
                        for vector in ("v(spine_far)", "v(spine_farb)")]
            readings.append([shift / step, *averages])
        found[edge] = np.mean(readings, axis=0)
    return found


def spine_loop(setup, levels, gains, frequencies):
    """The dcc's loop on a linear stand-in for its clock path, the far end's averages following the two edges'
    shifts. Returns the rising edge's time noise from the dcc's slow nodes, s^2/Hz, and the loop's transfers of a
    rising and of a falling edge's own shift to the rising edge, both |.|^2.

    The deck carries the edges in ps, with VC and VMID moving them by the kicked runs' gains."""
    (rise_s, rise_far, rise_farb), (fall_s, fall_far, fall_farb) = gains["rise"], gains["fall"]
    body = [setup.includes(top=False), "vvdd vdd 0 {vdd}", "vbias_en en 0 dc {vdd}", "xbias vdd 0 en nbias pbias bias",
            "vck ck 0 dc 0", "xdcc vdd 0 nbias ck en spine_far spine_farb dcc_out dcc",
            f"brise rise 0 v = {rise_s * 1e12:.6e} * (v(xdcc.vc) - {levels['vc']:.6f}) + v(rising)",
            f"bfall fall 0 v = {fall_s * 1e12:.6e} * (v(xdcc.vmid) - {levels['vmid']:.6f}) + v(falling)",
            f"bfar spine_far 0 v = {levels['far']:.6f} + {rise_far * 1e-12:.6e} * v(rise) + {fall_far * 1e-12:.6e} * v(fall)",
            f"bfarb spine_farb 0 v = {levels['farb']:.6f} + {rise_farb * 1e-12:.6e} * v(rise) + {fall_farb * 1e-12:.6e} * v(fall)",
            "vrising rising 0 dc 0 ac 1", "vfalling falling 0 dc 0 ac 0", ".control",
            "noise v(rise) vrising dec 10 1e3 1e9", "setplot noise1"] + wrdata_block("spine_loop_noise.txt", ["onoise_spectrum"])
    body += ["destroy all"]
    for name, (rising, falling) in (("spine_loop_rise", (1, 0)), ("spine_loop_fall", (0, 1))):
        body += [f"alter vrising acmag = {rising}", f"alter vfalling acmag = {falling}", "ac dec 10 1e3 1e9",
                 "let magnitude = mag(v(rise))"] + wrdata_block(f"{name}.txt", ["magnitude"]) + ["destroy all"]
    setup.simulate("spine_loop", "\n".join(body + [".endc"]))
    noise = measure.read_wrdata(setup.folder / "spine_loop_noise.txt", ["frequency", "onoise_spectrum"])
    time_noise = spectrum_on(frequencies, noise["frequency"], (noise["onoise_spectrum"] * 1e-12) ** 2)
    transfers = []
    for name in ("spine_loop_rise", "spine_loop_fall"):
        table = measure.read_wrdata(setup.folder / f"{name}.txt", ["frequency", "magnitude"])
        transfers.append(np.interp(np.log(frequencies), np.log(table["frequency"]), table["magnitude"]) ** 2)
    return time_noise, *transfers


def spine_time_noise(setup, clock, frequencies):
    """One-sided PSD (s^2/Hz) of the spine's far-end rising edge from the dcc's and the spine buffer's own devices.

    Kicks over the whole cycle give each node's sensitivity for the far end's rising and falling edges. White noise is
    independent from edge to edge, and the slow part moves every edge alike. The dcc's loop then passes the rising
    edge's own noise through 1 - L and the falling edge's through L, and adds the noise of its slow nodes."""
    vdd = setup.vdd
    period = clock[0]
    plan, slow, tables = spine_runs(setup, clock)
    plus, minus = tables["spine_plus"], tables["spine_minus"]
    clock_edges = measure.crossings(plus["time"], plus["v(ck)"], vdd / 2, "rise")

    # BIAS POINTS
    start = clock_edges[clock_edges < SPINE_START - period][-1]
    times = start + np.arange(NOISE_PHASES) / NOISE_PHASES * period
    nets = {node: f"v({net})" for node, net in SPINE_NODES.items()} | {"ck": "v(ck)", "vc": "v(xdcc.vc)", "vmid": "v(xdcc.vmid)"}
    points = [{node: float(np.interp(time, plus["time"], plus[vector])) for node, vector in nets.items()} for time in times]
    window = (plus["time"] >= start) & (plus["time"] <= start + period)
    levels = {node: float(np.mean(plus[vector][window])) for node, vector in
              (("vc", "v(xdcc.vc)"), ("vmid", "v(xdcc.vmid)"), ("far", "v(spine_far)"), ("farb", "v(spine_farb)"))}

    # DEVICE NOISE
    body = spine_deck(setup, f"vck ck 0 dc {points[0]['ck']:.6f}")
    body += [f"vheld_vc xdcc.vc 0 dc {points[0]['vc']:.6f}", f"vheld_vmid xdcc.vmid 0 dc {points[0]['vmid']:.6f}"]
    body += held_probes(SPINE_NODES, points[0])
    sources = {node: f"vheld_{node}" for node in (*SPINE_NODES, "vc", "vmid")} | {"ck": "vck"}
    spectra = held_noise(setup, "spine_noise", body, SPINE_NODES, points, sources)

    # EDGES
    grid = np.arange(NOISE_PHASES) / NOISE_PHASES
    rate = 1 / period
    edges = {}
    for edge in ("rise", "fall"):
        plus_edges = measure.crossings(plus["time"], plus["v(spine_far)"], vdd / 2, edge)
        minus_edges = measure.crossings(minus["time"], minus["v(spine_far)"], vdd / 2, edge)
        total = np.zeros(len(frequencies))
        for node in SPINE_NODES:
            kicks = [time for each, time in plan if each == node]
            phases, values = edge_shifts(plus_edges, minus_edges, clock_edges, kicks, SPINE_CHARGES[node], period)
            total += crossing_time_noise(on_grid(phases, values, grid), *white_and_rest(spectra[node], frequencies), period,
                                         rate, frequencies)
        edges[edge] = total

    # DCC LOOP
    gains = slow_gains(plus, minus, slow, period, vdd)
    loop_noise, rising, falling = spine_loop(setup, levels, gains, frequencies)
    return loop_noise + rising * edges["rise"] + falling * edges["fall"], gains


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
