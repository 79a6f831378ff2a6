import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.optimize

from . import corners, measure, spice
from .parameters import PRESETS

ROOT = Path(__file__).resolve().parent.parent
STEP_PS = 20.0


class BenchError(RuntimeError):
    pass


@dataclass


class Setup:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    corner: str
    behavioural: frozenset = frozenset()
    log: list = field(default_factory=list)
    tag: str = ""  # names the run in progress lines where two share a corner

    @classmethod
    def from_environment(cls, behavioural=frozenset()):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"the bench needs {', '.join(missing)} in its environment")
        setup = cls(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                    float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"], frozenset(behavioural))
        setup.mix(setup.netlist.read_text())
        return setup

    @classmethod
    def standalone(cls, bench, corner_name, behavioural=frozenset(), cells=corners.CELLS):
        """The files that signoff would give, written under build/ for a run from make, with the bench's cells."""
        settings = corners.corner(corner_name)
        folder = ROOT / "build" / bench / (corner_name + ("-behavioural-" + "-".join(sorted(behavioural)) if behavioural else ""))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(corners.header(corner_name))
        drawn = [cell for cell in cells if cell not in behavioural]
        setup = cls(folder, folder / "header.spice", folder / "cells.spice", settings["vdd"], corner_name, frozenset(behavioural))
        setup.netlist.write_text(corners.netlist(ROOT / "build/netlist", drawn, extracted=ROOT))
        setup.mix(setup.netlist.read_text())
        return setup

    def mix(self, transistors):
        """Swap the named cells for their behavioural stand-ins, for closing the loop one block at a time."""
        if not self.behavioural:
            return
        stand_ins = (ROOT / "spice/behavioural/cells.spice").read_text()
        kept = [match[0] for match in re.finditer(r"(?ims)^\.subckt (\w+)\b.*?^\.ends\b[^\n]*", stand_ins)
                if match[1].lower() in self.behavioural]
        for cell in self.behavioural:
            transistors = re.sub(rf"(?ims)^\.subckt {cell}\b.*?^\.ends\b[^\n]*", "", transistors)
        self.netlist = self.folder / "cells_mixed.spice"
        self.netlist.write_text(transistors + "\n" + "\n".join(kept) + "\n")

    def includes(self, top=True):
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        if top:
            lines.append(f'.include "{ROOT}/spice/dryss.spice"')
        return "\n".join(lines)

    @property
    def held(self):
        """The sampler's hold capacitor, which VS follows only once a cycle through the transfer gate."""
        return "v(xdut.vs)" if "sspd" in self.behavioural else "v(xdut.xsspd.hold)"

    def ring_bias_nodeset(self, prefix=""):
        """A guide for the ring bias's reference and filter node, near where they settle at every corner.

        Without it the operating point of the tuning deck at ss, with the extracted vco's parallel fingers folded, landed
        with VG at 6.55 V and VREF at 0.57 V, and the ring ran from the wrong bias."""
        level = 0.6 * self.vdd
        return f".nodeset v({prefix}xvco.vg)={level:.6f} v({prefix}xvco.vref)={level:.6f}"

    def ring_start(self, prefix, sample=None):
        """Initial conditions: a kick for the ring, and values for the sampler's isolated nodes.

        With SCLK low at time zero the hold, dummy and VS capacitors sit between off switches. Once the tap's average is
        known they are forced to it, because VS keeps a quarter of its old value through the first transfer and a VS
        left to leakage kicked the first pump pulse by about 40 ps. Before that they are only guided by .nodeset: with
        VDC free and those nodes forced, the operating point failed at tt and ff.

        The ring's first node is forced high at time zero. With the prescaler on CK, a ring left at its balanced point
        or forced low put the prescaler's flip-flops in a state whose operating point failed every stepping method."""
        lines = []
        if "vco" in self.behavioural:
            lines.append(f".ic v({prefix}xvco.x)=1 v({prefix}xvco.y)=0")
        else:
            lines.append(f".ic v({prefix}xvco.r1)={self.vdd:.6f}")
            lines.append(self.ring_bias_nodeset(prefix))
        # With the ring's first node held high the spine's far end sits at a rail at time zero, and the dcc's
        # integrator started saturated and held the spine still for 0.7 us. Its averages start at mid-supply instead.
        if prefix and "dcc" not in self.behavioural:
            lines.append(f".ic v({prefix}xdcc.vc)={0.6 * self.vdd:.6f} v({prefix}xdcc.sense_avg)={self.vdd / 2:.6f} "
                         f"v({prefix}xdcc.senseb_avg)={self.vdd / 2:.6f}")
        if "sspd" not in self.behavioural:
            card = ".ic" if sample is not None else ".nodeset"
            level = sample if sample is not None else self.vdd / 2
            lines.append(f"{card} v({prefix}xsspd.dummy_hold)={level:.6f} v({prefix}xsspd.hold)={level:.6f} v({prefix}vs)={level:.6f}")
        return "\n".join(lines)

    def simulate(self, name, body, initial_conditions=False):
        spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        print(f"{self.corner}{self.tag}: {name} started, {spent:.0f} s of CPU so far", file=sys.stderr, flush=True)
        log = spice.run(self.folder, name, body)
        if initial_conditions and "Transient op started" in log:
            raise BenchError(f"{name}: the operating point needed ngspice's transient fallback, which drops the initial "
                             f"conditions that the run rests on; see {self.folder / name}.log")
        self.log.append((name, spice.analysis_seconds(log)))
        return log


def bit_sources(prefix, value, width, vdd):
    """Static control bits, one source a bit, named and driven least significant first."""
    return [f"v{prefix}{bit} {prefix}{bit} 0 dc {vdd if (value >> bit) & 1 else 0.0}" for bit in range(width)]


# KLU speeds the matrix work by about a seventh here. It breaks .noise, so noise decks must not take it.
TRANSIENT_OPTIONS = ".option klu"


# The dynamic nodes of the divider and pfd have no DC path, and at -40 C the core's operating point fails without one.
# 1 TOhm was not enough at ff once VDC was forced. 100 GOhm on every node leaks 10 pA, which moves the held sample by
# about 10 uV over a reference period.
SHUNT_OPTION = ".option rshunt=1e11"

# The oscillator decks carry the divider, whose prescaler runs on CK, and the pfd that biases its matched stage. Their
# operating point failed every stepping method at tt with 100 GOhm, and the transient fallback took six times the run
# itself. 1 GOhm, with the ring's first node forced high, converges at tt, ss and ff. Its leak moves the held sample
# by under 1 mV in a hold phase, alike in both runs that give the held slope.
OSCILLATOR_SHUNT_OPTION = ".option rshunt=1e9"


def wrdata_block(path, vectors):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {path} {' '.join(vectors)}"]


def edges(table, node, vdd, edge="rise"):
    return measure.crossings(table["time"], table[node], vdd / 2, edge)


# OSCILLATOR SWEEPS

# NETLIST TEXT

def subcircuit(text, name):
    """The block of a netlist from ".subckt NAME" to its ".ends" line, or None."""
    found = re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends\b[^\n]*", text)
    return found[0] if found else None


def joined_lines(block):
    """A netlist block's lines, with continuation lines joined to the card they continue."""
    return re.sub(r"\n\+", " ", block).splitlines()


# SCLK and DIV as the front's deck holds them. With DIV held low, the operating point failed every stepping method at ss
# and fell back to the transient one, 20 s a deck.
FRONT_LEVELS = ("vsclk sclk 0 dc 0", "vdiv div 0 dc {vdd}")


def divider_front(setup):
    """The divider's input stages, taken from the bench's own netlist, as subcircuit divider_front VDD VSS CK TAP NSTARVE.

    These are the devices gated by CK or TAP, the devices that share their channels' nets, and the next stage, which
    their outputs drive. The counters behind them load nothing that the ring sees."""
    found = subcircuit(setup.netlist.read_text(), "divider")
    if not found:
        raise BenchError(f"{setup.netlist} has no divider subcircuit")
    devices = [line.split() for line in joined_lines(found)[1:]]
    devices = [fields for fields in devices if len(fields) > 5 and fields[0][0] in "XxMm" and re.search(r"fet", fields[5], re.I)]
    supplies = {"vdd", "vss"}
    chosen = [fields for fields in devices if fields[2].lower() in ("ck", "tap")]
    nets = {net.lower() for fields in chosen for net in (fields[1], fields[3])} - supplies
    # Devices that share a channel net with the input devices, such as the matched stage's starving nfet
    while grown := [fields for fields in devices if fields not in chosen and {fields[1].lower(), fields[3].lower()} & nets]:
        chosen += grown
        nets |= {net.lower() for fields in grown for net in (fields[1], fields[3])} - supplies
    if not chosen:
        raise BenchError(f"the divider in {setup.netlist} has no device gated by CK or TAP")
    if floating := {fields[2] for fields in chosen} - {"CK", "TAP", "NSTARVE", "VDD", "VSS"} - {net.upper() for net in nets}:
        raise BenchError(f"the divider's input stages have gates on {', '.join(sorted(floating))}, which its front cannot drive")
    loads = [fields for fields in devices if fields not in chosen and fields[2].lower() in nets]
    return [".subckt divider_front VDD VSS CK TAP NSTARVE", *(" ".join(fields) for fields in chosen + loads),
            ".ends divider_front"]


def oscillator_deck(setup, n_value=24, m_value=4, divider="whole"):
    """The vco with its real loads: divider, sampler tap (tracking), dcc input, and the pfd that biases the divider's
    matched stage.

    With divider="front" only the divider's input stages load CK and TAP, SCLK is held low, so the sampler holds, and
    DIV high. Frequency sweeps take that deck at about half the CPU, and read the ring within 50 ppm of the whole
    divider's deck at the window's top (loop_cpu_time note)."""
    vdd = setup.vdd
    if divider == "whole":
        divider_lines = ["xdivider vdd 0 ck tap sclk n4 n3 n2 n1 n0 m2 m1 m0 rst nstarve div pulse divider"]
    elif divider == "front":
        divider_lines = divider_front(setup) + ["xdivider vdd 0 ck tap nstarve divider_front", *FRONT_LEVELS]
    else:
        raise ValueError(f"divider must be whole or front, not {divider!r}")
    body = [setup.includes(top=False), "vvdd vdd 0 {vdd}", "vbias_en en 0 dc {vdd}",
            "xbias vdd 0 en nbias pbias bias",
            "xvco vdd 0 nbias bypass vctrl band3 band2 band1 band0 ck tap vco",
            # This deck's operating point falls back to ngspice's transient one, whose 200 ns cannot settle the ring
            # bias's filter (about 8 us). BYPASS stays high and holds the filter's capacitor on its reference, the value
            # that it settles to in the product.
            "vbypass bypass 0 dc {vdd}",
            *divider_lines,
            # The pfd and the disabled helper pump load DIV and SCLK as in the core.
            "xpfd vdd 0 sclk div vctrl band3 band2 band1 band0 nbias up dn inwin nstarve pfd",
            "xhelper vdd 0 nbias helper_off up dn vctrl helper_cp", "vhelper_off helper_off 0 dc 0",
            "xsspd vdd 0 ref tap sclk vs vdc sspd", "vref ref 0 dc 0",
            "xdcc vdd 0 nbias ck en far farb dccout dcc", "vfar far 0 dc 0", "vfarb farb 0 dc {vdd}",
            "vrst rst 0 dc 0", "vctrl vctrl 0 dc 0.9"]
    body += bit_sources("band", 0, 4, vdd) + bit_sources("n", n_value, 5, vdd) + bit_sources("m", m_value, 3, vdd)
    return body + [setup.ring_start(""), TRANSIENT_OPTIONS, OSCILLATOR_SHUNT_OPTION]


def oscillator_runs(setup, points, name, divider="front"):
    """One transient per (band, vctrl, step, stop); returns the rising CK edges of each."""
    vdd = setup.vdd
    body = oscillator_deck(setup, divider=divider) + [".control"]
    for index, (band, vctrl, step, stop) in enumerate(points):
        for bit in range(4):
            body.append(f"alter vband{bit} dc = {vdd if (band >> bit) & 1 else 0.0}")
        body += [f"alter vctrl dc = {vctrl:.6f}", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}"]
        body += wrdata_block(f"{name}_{index}.txt", ["v(ck)"]) + ["destroy all"]
    body += [".endc"]
    setup.simulate(name, "\n".join(body))
    found = []
    for index, (band, vctrl, step, stop) in enumerate(points):
        table = measure.read_wrdata(setup.folder / f"{name}_{index}.txt", ["time", "v(ck)"])
        rising = edges(table, "v(ck)", vdd)
        found.append(rising[rising > 3e-9])
    return found


def oscillator_frequencies(setup, points, name, timing=None, stalled=False, divider="front"):
    """Frequencies at (band, vctrl) points at 50 steps a cycle. Without a known (step, stop), a coarse run finds each
    frequency first. With stalled set, a point that gives fewer than ten edges reads 0 instead of failing."""
    if timing and isinstance(timing, list):
        fine = [(band, vctrl, *each) for (band, vctrl), each in zip(points, timing)]
    elif timing:
        fine = [(band, vctrl, *timing) for band, vctrl in points]
    else:
        coarse = oscillator_runs(setup, [(band, vctrl, 30e-12, 20e-9) for band, vctrl in points], f"{name}_coarse", divider)
        fine = []
        for (band, vctrl), rising in zip(points, coarse):
            if len(rising) < 4:
                raise BenchError(f"the oscillator gave {len(rising)} edges at band {band}, VCTRL {vctrl:.3f} V")
            guess = measure.frequency(rising[1:])
            fine.append((band, vctrl, spice.maxstep(guess), 3e-9 + 16 / guess))
    found = []
    for (band, vctrl), rising in zip(points, oscillator_runs(setup, fine, name, divider)):
        if len(rising) < 10 and stalled:
            found.append(0.0)
            continue
        if len(rising) < 10:
            raise BenchError(f"the oscillator gave {len(rising)} edges at band {band}, VCTRL {vctrl:.3f} V")
        found.append(measure.frequency(rising[2:]))
    return found


# The coarse runs last 20 ns, and an end band that gives fewer than four edges runs again for 80 ns. A ring slower than
# that (about 50 MHz) is taken as stalled, and its guess is sized for 50 MHz.
COARSE_RUNS = ((30e-12, 20e-9), (60e-12, 80e-9))
SLOWEST_HZ = 50e6


def longer_coarse_frequency(setup, band, vctrl, name):
    """Coarse frequency of a point that gave fewer than four edges in the first coarse run, from the longer runs, or 0
    where the longest gives fewer than four too."""
    for index, (step, stop) in enumerate(COARSE_RUNS[1:], 1):
        rising = oscillator_runs(setup, [(band, vctrl, step, stop)], f"{name}_{band}_{index}")[0]
        if len(rising) >= 4:
            return measure.frequency(rising[1:])
    return 0.0


def band_guesses(setup, levels, name):
    """Step and length of each band's run at each VCTRL level, from coarse runs of the two end bands only.

    The period grows about linearly with the bank's code, so the others are interpolated; a guess 30% off still gives
    35 to 65 steps a cycle and 12 to 21 cycles."""
    ends = oscillator_runs(setup, [(band, vctrl, *COARSE_RUNS[0]) for vctrl in levels for band in (0, 15)], name)
    guesses = {}
    for index, vctrl in enumerate(levels):
        measured = []
        for band, rising in zip((0, 15), ends[2 * index:2 * index + 2]):
            found = measure.frequency(rising[1:]) if len(rising) >= 4 else longer_coarse_frequency(setup, band, vctrl, f"{name}_long{index}")
            measured.append(found or SLOWEST_HZ)
        if measured[0] == SLOWEST_HZ:
            raise BenchError(f"band 0 gave fewer than four edges in {COARSE_RUNS[-1][1] * 1e9:.0f} ns at VCTRL {vctrl:.3f} V")
        fast, slow = measured
        periods = [1 / fast + (1 / slow - 1 / fast) * code / 15 for code in range(16)]
        guesses[vctrl] = [(spice.maxstep(1 / period), 3e-9 + 16 * period) for period in periods]
    return guesses


def choose_band(setup, target, vdd, prefix=""):
    """Band whose mid-window frequency lies nearest the target, and the local Kvco there.

    A binary search over coarse runs, as the logic's band search does, then the last two bands again at 50 steps a
    cycle. Bands fall in frequency as the code rises."""
    middle = PRESETS["mid"] * vdd
    if "vco" in setup.behavioural:
        candidates = [0]
    else:
        low, high = 0, 15
        while high - low > 1:
            code = (low + high) // 2
            rising = oscillator_runs(setup, [(code, middle, 30e-12, 20e-9)], f"{prefix}search{code}")[0]
            if len(rising) < 4:
                raise BenchError(f"band {code} does not oscillate at mid window")
            low, high = (code, high) if measure.frequency(rising[1:]) > target else (low, code)
        candidates = [low, high]
    # The runs last 24 target periods, because with a Kvco near 1.4 GHz/V the points 50 mV either side of mid-window can
    # run 15% slow.
    step, stop = spice.maxstep(1.3 * target), 3e-9 + 24 / target
    mids = dict(zip(candidates, oscillator_frequencies(setup, [(band, middle) for band in candidates], f"{prefix}bands", (step, stop))))
    best = min(mids, key=lambda band: abs(mids[band] - target))
    low, high = oscillator_frequencies(setup, [(best, middle - 0.05), (best, middle + 0.05)], f"{prefix}kvco", (step, stop))
    return best, (high - low) / 0.1, mids


# BANK STATE

def bank_vectors(band, prefix=""):
    """The ring nodes, the plates whose switch is off, and the bank's mid-supply node. Every deck that calls this
    saves the tap already."""
    nodes = [f"v({prefix}xvco.{ring})" for ring in ("r1", "r2", "r3")] + [f"v({prefix}xvco.mid)"]
    return nodes + [f"v({prefix}xvco.{plate}{bit})" for plate in ("r1s", "r2s", "r3s", "taps") for bit in range(4)
                    if not (band >> bit) & 1]


def bank_states(table, band, begin, end, prefix=""):
    """.ic cards that start the bank's floating plates and its mid node as they sat over [begin, end].

    A plate whose switch is off starts at mid-supply, so its capacitor holds about 0.9 V that the ring's swing then
    drives below ground and through the switch's junction, and the ring runs about 1000 ppm slow for tens of
    nanoseconds. Each plate starts instead with its capacitor at its settled mean voltage, referred to its ring node's
    value at time zero."""
    time = table["time"]
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise BenchError(f"no samples between {begin:.4e} and {end:.4e} s to take the bank's state from")
    mean = lambda wave: float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    cards = [f"v({prefix}xvco.mid)={mean(table[f'v({prefix}xvco.mid)']):.6f}"]
    for ring, plate in (("xvco.r1", "xvco.r1s"), ("xvco.r2", "xvco.r2s"), ("xvco.r3", "xvco.r3s"), ("tap", "xvco.taps")):
        node = table[f"v({prefix}{ring})"]
        for bit in range(4):
            if not (band >> bit) & 1:
                across = mean(node - table[f"v({prefix}{plate}{bit})"])
                cards.append(f"v({prefix}{plate}{bit})={node[0] - across:.6f}")
    return [".ic " + " ".join(cards[index:index + 6]) for index in range(0, len(cards), 6)]


# SAMPLER READINGS

def tap_average(table, start, prefix="xdut."):
    """Mean of the tap over whole ring cycles after start."""
    time, tap = table["time"], table[f"v({prefix}tap)"]
    mid = (tap[time > start].max() + tap[time > start].min()) / 2
    rising = measure.crossings(time, tap, mid, "rise")
    rising = rising[rising > start]
    window = (time >= rising[0]) & (time <= rising[-1])
    return np.trapezoid(tap[window], time[window]) / (time[window][-1] - time[window][0])


def first_sampling_edge(setup, table, start, prefix="xdut."):
    sampling = edges(table, f"v({prefix}sclk)", setup.vdd)
    sampling = sampling[sampling > start]
    if not len(sampling):
        raise BenchError("the open-loop run shows no sampling edge after start-up")
    return sampling[0]


def crossing_lead(setup, table, vdc, target, start, prefix="xdut."):
    """Time from the first sampling edge to the nearest rising crossing of VDC by the tap."""
    first = first_sampling_edge(setup, table, start, prefix)
    crossings = measure.crossings(table["time"], table[f"v({prefix}tap)"], vdc, "rise")
    return measure.phase_errors([first], crossings, 1 / target)[0]


def held_sample(setup, table, start, prefix="xdut.", after=10e-12):
    """The hold node 10 ps after the first sampling edge, once the switch opens and before the transfer gate shares it."""
    held = setup.held if prefix == "xdut." else f"v({prefix}xsspd.hold)"
    return float(np.interp(first_sampling_edge(setup, table, start, prefix) + after, table["time"], table[held]))


def window_delay(setup, table, ring):
    """The pfd's window W, from its undelayed to its delayed window signal, median over the run."""
    sources = edges(table, "v(xpfd.win_source)", setup.vdd)
    delayed = edges(table, "v(xpfd.win_delayed)", setup.vdd)
    delays = [later[0] - source for source in sources
              if len(later := delayed[(delayed > source) & (delayed < source + 0.5 / ring)])]
    if len(delays) < 2:
        raise BenchError("the pfd's window signal fired fewer than twice")
    return float(np.median(delays))


# PUMP AND FILTER

def sscp_codes(setup, vdc, swing=0.05, dwell=100e-9, start=300e-9):
    """The sscp's output at every trim code, VS at VDC plus and minus swing: Gm at code 16 and each code's ratio to it."""
    vdd = setup.vdd
    body = [setup.includes(top=False), "vvdd vdd 0 {vdd}", "vbias_en en 0 dc {vdd}", "xbias vdd_ramp 0 en nbias pbias bias",
            "vramp vdd_ramp 0 pwl(0 0 20n {vdd})", "vhigh high 0 dc {vdd}", f"vwindow window 0 dc {vdc:.6f}",
            f"vplus plus 0 dc {vdc + swing:.6f}", f"vminus minus 0 dc {vdc - swing:.6f}", f"vcentre centre 0 dc {vdc:.6f}"]
    # Each trim bit steps through the codes in turn, one dwell a code, with 1 ns edges.
    for bit in range(5):
        points = ["0 0"]
        for code in range(32):
            level = vdd if (code >> bit) & 1 else 0.0
            begin = start + code * dwell
            points.append(f"{begin:.4e} {points[-1].split()[1]}")
            points.append(f"{begin + 1e-9:.4e} {level}")
        body.append(f"vtrim{bit} trim{bit} 0 pwl({' '.join(points)})")
    for name, sample in (("sink", "plus"), ("source", "minus")):
        body += [f"xsscp_{name} vdd 0 nbias {sample} centre high high trim4 trim3 trim2 trim1 trim0 out_{name} sscp",
                 f"vmeter_{name} out_{name} window dc 0"]
    body += [TRANSIENT_OPTIONS, f".tran 1n {start + 32 * dwell:.4e} 0 2n", ".control", "run"]
    for code in range(32):
        begin = start + code * dwell
        for name in ("sink", "source"):
            body.append(f"meas tran code{code}_{name} avg i(vmeter_{name}) from={begin + 0.6 * dwell:.4e} to={begin + dwell:.4e}")
    body += [".endc"]
    log = setup.simulate("sscp_codes", "\n".join(body))
    difference = []
    for code in range(32):
        values = [re.search(rf"^code{code}_{name}\s*=\s*(\S+)", log, re.M) for name in ("sink", "source")]
        if not all(values):
            raise BenchError(f"the sscp code sweep did not print code {code}")
        sink, source = (float(value[1]) for value in values)
        difference.append(source - sink)
    if abs(difference[16]) < 1e-9:
        raise BenchError(f"the sscp gives {difference[16]:.3g} A at code 16")
    gains = [value / difference[16] for value in difference]
    return abs(difference[16]) / (2 * swing), gains


def filter_values(setup):
    """R, C1 and C2 of the loop filter at the corner, fitted to its impedance from 1 kHz to 1 GHz."""
    vdd = setup.vdd
    body = [setup.includes(top=False), "vvdd vdd 0 {vdd}", "xfilter vdd 0 vctrl preset psel1 psel0 loop_filter",
            "vpreset preset 0 dc 0", "vpsel1 psel1 0 dc 0", "vpsel0 psel0 0 dc 0",
            f"vmid mid 0 dc {vdd / 2:.6f}", "rhold vctrl mid 1e9", "iin 0 vctrl dc 0 ac 1",
            ".control", "ac dec 10 1k 1g", "let zr = real(v(vctrl))", "let zi = imag(v(vctrl))"]
    body += wrdata_block("filter.txt", ["zr", "zi"]) + [".endc"]
    setup.simulate("filter", "\n".join(body))
    table = measure.read_wrdata(setup.folder / "filter.txt", ["frequency", "zr", "zi"])
    frequency, measured = table["frequency"], table["zr"] + 1j * table["zi"]
    s = 2j * np.pi * frequency

    def impedance(values):
        r, c1, c2 = values[0] * 1e3, values[1] * 1e-12, values[2] * 1e-12
        z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
        return 1 / (1 / z + 1 / 1e9)

    def residual(values):
        difference = np.log(impedance(values)) - np.log(measured)
        return np.concatenate([difference.real, difference.imag])

    fit = scipy.optimize.least_squares(residual, [8.0, 120.0, 2.0], bounds=([0.1, 1.0, 0.01], [100.0, 1000.0, 100.0]))
    worst = float(np.max(np.abs(impedance(fit.x) / measured - 1)))
    if worst > 0.05:
        raise BenchError(f"the filter's impedance departs {worst * 100:.1f}% from R, C1 and C2 in series and shunt")
    return fit.x[0] * 1e3, fit.x[1] * 1e-12, fit.x[2] * 1e-12

