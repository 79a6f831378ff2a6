"""Command benches of Dryss: python3 -m dryss.bench loop|tuning|blocks."""

import argparse
import dataclasses
import math
import os
import re
import resource
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.optimize

from . import corners, jitter, logic, measure, model, spice, timing, trim
from .parameters import PRESETS, WINDOW, Band, Parameters

REFERENCE_HZ = 50e6
PRESET_MID = PRESETS["mid"]
STEP_PS = 20.0
CLOSED_LOOP_S = 1.0e-6
OPEN_LOOP_RUNS = 4
OPEN_LOOP_PPM = 50
SETTLED_CYCLES = 40
ROOT = Path(__file__).resolve().parent.parent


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
    def standalone(cls, bench, corner_name, behavioural=frozenset()):
        """The files that signoff would give, written under build/ for a run from make."""
        settings = corners.corner(corner_name)
        folder = ROOT / "build" / bench / (corner_name + ("-behavioural-" + "-".join(sorted(behavioural)) if behavioural else ""))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(corners.header(corner_name))
        drawn = [cell for cell in corners.CELLS if cell not in behavioural]
        setup = cls(folder, folder / "header.spice", folder / "cells.spice", settings["vdd"], corner_name, frozenset(behavioural))
        setup.netlist.write_text(corners.netlist(ROOT / "build/netlist", drawn))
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
        print(f"{self.corner}: {name} started, {spent:.0f} s of CPU so far", file=sys.stderr, flush=True)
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

def oscillator_deck(setup, n_value=24, m_value=4):
    """The vco with its real loads: divider, sampler tap (tracking), dcc input, and the pfd that biases the divider's
    matched stage."""
    vdd = setup.vdd
    body = [setup.includes(top=False), "vvdd vdd 0 {vdd}", "vbias_en en 0 dc {vdd}",
            "xbias vdd 0 en nbias pbias bias",
            "xvco vdd 0 nbias vctrl band3 band2 band1 band0 ck tap vco",
            "xdivider vdd 0 ck tap sclk n4 n3 n2 n1 n0 m2 m1 m0 rst nstarve div pulse divider",
            # The pfd and the disabled helper pump load DIV and SCLK as in the core.
            "xpfd vdd 0 sclk div vctrl band3 band2 band1 band0 nbias up dn inwin nstarve pfd",
            "xhelper vdd 0 nbias helper_off up dn vctrl helper_cp", "vhelper_off helper_off 0 dc 0",
            "xsspd vdd 0 ref tap sclk vs vdc sspd", "vref ref 0 dc 0",
            "xdcc vdd 0 nbias ck en far farb dccout dcc", "vfar far 0 dc 0", "vfarb farb 0 dc {vdd}",
            "vrst rst 0 dc 0", "vctrl vctrl 0 dc 0.9"]
    body += bit_sources("band", 0, 4, vdd) + bit_sources("n", n_value, 5, vdd) + bit_sources("m", m_value, 3, vdd)
    return body + [setup.ring_start(""), TRANSIENT_OPTIONS, OSCILLATOR_SHUNT_OPTION]


def oscillator_runs(setup, points, name):
    """One transient per (band, vctrl, step, stop); returns the rising CK edges of each."""
    vdd = setup.vdd
    body = oscillator_deck(setup) + [".control"]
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


def oscillator_frequencies(setup, points, name, timing=None):
    """Frequencies at (band, vctrl) points at 50 steps a cycle. Without a known (step, stop), a coarse run finds each
    frequency first."""
    if timing and isinstance(timing, list):
        fine = [(band, vctrl, *each) for (band, vctrl), each in zip(points, timing)]
    elif timing:
        fine = [(band, vctrl, *timing) for band, vctrl in points]
    else:
        coarse = oscillator_runs(setup, [(band, vctrl, 30e-12, 20e-9) for band, vctrl in points], f"{name}_coarse")
        fine = []
        for (band, vctrl), rising in zip(points, coarse):
            if len(rising) < 4:
                raise BenchError(f"the oscillator gave {len(rising)} edges at band {band}, VCTRL {vctrl:.3f} V")
            guess = measure.frequency(rising[1:])
            fine.append((band, vctrl, spice.maxstep(guess), 3e-9 + 16 / guess))
    found = []
    for (band, vctrl), rising in zip(points, oscillator_runs(setup, fine, name)):
        if len(rising) < 10:
            raise BenchError(f"the oscillator gave {len(rising)} edges at band {band}, VCTRL {vctrl:.3f} V")
        found.append(measure.frequency(rising[2:]))
    return found


def tuning(setup):
    vdd = setup.vdd
    low, high = WINDOW[0] * vdd, WINDOW[1] * vdd
    points = [(band, vctrl) for band in range(16) for vctrl in (low, high)]
    guesses = band_guesses(setup, (low, high), "tuning_coarse")
    found = oscillator_frequencies(setup, points, "tuning", [guesses[vctrl][band] for band, vctrl in points])
    bottom, top = found[0::2], found[1::2]
    with open(setup.folder / "tuning.csv", "w") as table:
        table.write("band,f_low_ghz,f_high_ghz\n")
        for band in range(16):
            table.write(f"{band},{bottom[band] / 1e9:.5f},{top[band] / 1e9:.5f}\n")
            print(f"band {band:2d}: {bottom[band] / 1e9:.4f} to {top[band] / 1e9:.4f} GHz")
    # Bands fall in frequency as the code rises; each pair is the faster band's bottom against the slower one's top.
    overlaps = [(top[band + 1] - bottom[band]) / bottom[band] * 100 for band in range(15)]
    spans = [(top[band] - bottom[band]) / ((top[band] + bottom[band]) / 2) * 100 for band in range(16)]
    return {"fmin_ghz": min(bottom) / 1e9, "fmax_ghz": max(top) / 1e9, "overlap_min_pct": min(overlaps),
            "span_min_pct": min(spans)}


def settle(setup):
    """The band step's settling and band 0 with doubled wire loads, apart from the tuning curves so that a fault on the
    bands reruns only those."""
    return band_settle(setup) | doubled_wires(setup)


def doubled_wires(setup):
    """Band 0 at the window's top with the vco's estimated wire loads doubled, a stand-in for the drawn ring's wiring."""
    text = setup.netlist.read_text()
    vco = re.search(r"(?ims)^\.subckt vco\b.*?^\.ends\b", text)
    if not vco:
        raise BenchError(f"{setup.netlist} has no vco subcircuit")
    doubled, count = re.subn(r"(?im)^(CW\w*\s+\S+\s+\S+\s+)([\d.]+)f\b", lambda found: f"{found[1]}{2 * float(found[2]):g}f", vco[0])
    if count < 4:
        raise BenchError(f"found {count} wire-load capacitors in the vco, expected the ring's three and the tap's")
    netlist = setup.folder / "cells_doubled_wires.spice"
    netlist.write_text(text.replace(vco[0], doubled))
    loaded = dataclasses.replace(setup, netlist=netlist)
    found = oscillator_frequencies(loaded, [(0, WINDOW[1] * setup.vdd)], "doubled_wires")
    return {"fmax_doubled_wires_ghz": found[0] / 1e9}


def band_settle(setup, before=7, after=8, step_time=100e-9):
    """Frequency change of the loaded ring between 0.2-0.4 us and 0.8-1.0 us after a band step that toggles every bit.

    The step follows 100 ns of the old band. With 20 ns the figure read 8.6 ppm at tt against 3.1, its windows then
    80 ns nearer the run's start."""
    vdd = setup.vdd
    vctrl = PRESET_MID * vdd
    # The old band is the faster one, so its coarse frequency sets the step.
    coarse = oscillator_runs(setup, [(before, vctrl, 30e-12, 20e-9)], "settle_coarse")[0]
    if len(coarse) < 4:
        raise BenchError(f"the oscillator gave {len(coarse)} edges at band {before}, VCTRL {vctrl:.3f} V")
    fastest = measure.frequency(coarse[1:])
    body = [line for line in oscillator_deck(setup) if not line.startswith(("vband", "vctrl "))]
    body.append(f"vctrl vctrl 0 dc {vctrl:.6f}")
    for bit in range(4):
        old, new = (vdd if (code >> bit) & 1 else 0.0 for code in (before, after))
        body.append(f"vband{bit} band{bit} 0 pwl(0 {old} {step_time:.4e} {old} {step_time + 100e-12:.4e} {new})")
    step = spice.maxstep(fastest)
    body += [f".tran {step:.4e} {step_time + 1e-6:.4e} 0 {step:.4e}", ".control", "run"]
    body += wrdata_block("settle.txt", ["v(ck)"]) + [".endc"]
    setup.simulate("settle", "\n".join(body))
    rising = edges(measure.read_wrdata(setup.folder / "settle.txt", ["time", "v(ck)"]), "v(ck)", vdd)
    early, late = (measure.frequency(rising[(rising >= step_time + a) & (rising <= step_time + b)])
                   for a, b in ((0.2e-6, 0.4e-6), (0.8e-6, 1.0e-6)))
    return {"band_settle_ppm": abs(late - early) / late * 1e6}


# CLOSED LOOP

def loop_deck(setup, n_value, band, vctrl, vdc, reference_delay, stop, closed, name, m_value, trim_value):
    """The whole core at one set of codes, started from VCTRL and VDC, with the pumps on only when closed."""
    vdd = setup.vdd
    frequency = n_value * REFERENCE_HZ
    step = spice.maxstep(frequency)
    half = 0.5 / REFERENCE_HZ
    body = [setup.includes(), "vvdd vdd 0 {vdd}",
            f"vrefsource refsource 0 pulse(0 {{vdd}} {reference_delay:.6e} 200p 200p {half - 200e-12:.6e} {1 / REFERENCE_HZ:.6e})",
            "rref refsource ref 50",
            "ven_bias en_bias 0 dc {vdd}", "ven_helper en_helper 0 dc 0", "ven_dcc en_dcc 0 dc {vdd}",
            "vpreset preset 0 dc 0", "vpsel1 psel1 0 dc 0", "vpsel0 psel0 0 dc 0",
            # Enables get real edges, as the logic will drive them.
            "vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)",
            ("ven_sscp en_sscp 0 pwl(0 0 4n 0 4.1n {vdd})" if closed else "ven_sscp en_sscp 0 dc 0")]
    body += bit_sources("band", band, 4, vdd) + bit_sources("n", n_value, 5, vdd)
    body += bit_sources("m", m_value, 3, vdd) + bit_sources("trim", trim_value, 5, vdd)
    body += ["xdut vdd 0 ref en_bias en_sscp en_helper en_dcc rst preset psel1 psel0 band3 band2 band1 band0 "
             "n4 n3 n2 n1 n0 m2 m1 m0 trim4 trim3 trim2 trim1 trim0 spine_far div inwin dryss"]
    body += [f".ic v(xdut.vctrl)={vctrl:.6f} v(xdut.xfilter.nc1)={vctrl:.6f}" + (f" v(xdut.vdc)={vdc:.6f}" if vdc else ""),
             setup.ring_start("xdut.", vdc), TRANSIENT_OPTIONS, SHUNT_OPTION, f".tran {step:.4e} {stop:.4e} 0 {step:.4e}",
             ".control", *spice.run_in_parts(stop, 10 if closed else 1), "rusage all"]
    vectors = ["v(xdut.ck)", "v(xdut.sclk)", "v(xdut.tap)", "v(xdut.vdc)", setup.held, "v(xdut.vctrl)", "v(spine_far)", "i(vvdd)",
               "v(xdut.pulse)"]
    if "pfd" not in setup.behavioural:
        vectors += ["v(div)", "v(xdut.xpfd.refq)"]
    body += wrdata_block(f"{name}.txt", vectors) + [".endc"]
    setup.simulate(name, "\n".join(body), initial_conditions=True)
    return measure.read_wrdata(setup.folder / f"{name}.txt", ["time"] + vectors)


def open_loop_frequency(setup, table, start):
    rising = edges(table, "v(xdut.ck)", setup.vdd)
    return measure.frequency(rising[rising > start])


def tap_average(table, start, prefix="xdut."):
    """Mean of the tap over whole ring cycles after start."""
    time, tap = table["time"], table[f"v({prefix}tap)"]
    mid = (tap[time > start].max() + tap[time > start].min()) / 2
    rising = measure.crossings(time, tap, mid, "rise")
    rising = rising[rising > start]
    window = (time >= rising[0]) & (time <= rising[-1])
    return np.trapezoid(tap[window], time[window]) / (time[window][-1] - time[window][0])


def choose_band(setup, target, vdd):
    """Band whose mid-window frequency lies nearest the target, and the local Kvco there.

    A binary search over coarse runs, as the logic's band search does, then the last two bands again at 50 steps a
    cycle. Bands fall in frequency as the code rises."""
    middle = PRESET_MID * vdd
    if "vco" in setup.behavioural:
        candidates = [0]
    else:
        low, high = 0, 15
        while high - low > 1:
            code = (low + high) // 2
            rising = oscillator_runs(setup, [(code, middle, 30e-12, 20e-9)], f"search{code}")[0]
            if len(rising) < 4:
                raise BenchError(f"band {code} does not oscillate at mid window")
            low, high = (code, high) if measure.frequency(rising[1:]) > target else (low, code)
        candidates = [low, high]
    step, stop = spice.maxstep(1.3 * target), 3e-9 + 16 / target
    mids = dict(zip(candidates, oscillator_frequencies(setup, [(band, middle) for band in candidates], "bands", (step, stop))))
    best = min(mids, key=lambda band: abs(mids[band] - target))
    low, high = oscillator_frequencies(setup, [(best, middle - 0.05), (best, middle + 0.05)], "kvco", (step, stop))
    return best, (high - low) / 0.1, mids


def trim_codes(setup, band, n_value, target):
    """M and TRIM as the logic's trim sets them: 256-cycle counts of DIV at presets a and b, then the trim rule."""
    vdd = setup.vdd
    levels = [WINDOW[0] * vdd + PRESETS[name] * (WINDOW[1] - WINDOW[0]) * vdd for name in ("a", "b")]
    step, stop = spice.maxstep(1.3 * target), 3e-9 + 16 / target
    low, high = oscillator_frequencies(setup, [(band, level) for level in levels], "trim", (step, stop))
    counts = [int(256 * frequency / (n_value * REFERENCE_HZ)) for frequency in (low, high)]
    try:
        m_value, trim_value = trim.trim_rule(counts[1] - counts[0], n_value)
    except trim.TrimFailure as error:
        raise BenchError(f"the trim fails at band {band}: counts {counts[0]} and {counts[1]} ({error})") from error
    chord = (high - low) / (levels[1] - levels[0])
    return m_value, trim_value, {"trim_delta": counts[1] - counts[0], "kvco_chord_mhz_per_v": chord / 1e6}


def loop(setup, n_value):
    target = n_value * REFERENCE_HZ
    vdd = setup.vdd
    band, kvco, _ = choose_band(setup, target, vdd)
    if kvco <= 0:
        raise BenchError(f"the oscillator's gain at band {band} is {kvco / 1e6:.1f} MHz/V, not positive")
    m_value, trim_value, trimmed = trim_codes(setup, band, n_value, target)

    # OPEN LOOP
    # Corrections by the secant go on until the ring is within 50 ppm, because the tail of a larger offset outlasts the
    # closed run where Kvco sags near the window's top.
    start, stop = 10e-9, 45e-9
    vctrl, vdc, history = PRESET_MID * vdd, None, []
    for attempt in range(OPEN_LOOP_RUNS):
        table = loop_deck(setup, n_value, band, vctrl, vdc, 15e-9, stop, False, f"open{attempt}", m_value, trim_value)
        frequency = open_loop_frequency(setup, table, start)
        history.append((vctrl, frequency))
        vdc = tap_average(table, start)
        if abs(frequency - target) / target < OPEN_LOOP_PPM * 1e-6 or attempt == OPEN_LOOP_RUNS - 1:
            break
        if len(history) > 1:
            (v0, f0), (v1, f1) = history[-2:]
            if f1 != f0 and v1 != v0:
                kvco = (f1 - f0) / (v1 - v0)
        vctrl += (target - frequency) / kvco
        if not WINDOW[0] * vdd <= vctrl <= WINDOW[1] * vdd:
            raise BenchError(f"band {band} needs VCTRL = {vctrl:.3f} V, outside the tuning window")
    residual_ppm = (history[-1][1] - target) / target * 1e6

    # REFERENCE PLACED ON THE LOCK POINT, THEN STEPPED
    # The held sample moves more slowly with phase than the tap, so its own slope comes from two short runs with the
    # first sampling edge on the tap's crossing of VDC and 20 ps after it.
    # The same runs read the hold node again late in the hold phase, where it carries what VS gives the pump; that
    # slope is the model's dV/dphi.
    delay = 15e-9 + crossing_lead(setup, table, vdc, target, start)
    late = 0.45 / REFERENCE_HZ
    placed = [loop_deck(setup, n_value, band, vctrl, vdc, delay + shift, delay + late + 0.2e-9, False, f"place{index}",
                        m_value, trim_value) for index, shift in enumerate((0.0, STEP_PS * 1e-12))]
    held = [held_sample(setup, run, start) for run in placed]
    slope = (held[1] - held[0]) / (STEP_PS * 1e-12)
    settled = [held_sample(setup, run, start, after=late) for run in placed]
    dvdphi = (settled[1] - settled[0]) / (STEP_PS * 1e-12) / (2 * np.pi * target)
    if slope <= 0:
        raise BenchError(f"the held sample falls as the reference moves later ({slope * 1e-12 * 1e3:.3f} mV/ps)")
    lock_delay = delay - (held[0] - vdc) / slope

    # CLOSED LOOP
    stop = 15e-9 + CLOSED_LOOP_S
    table = loop_deck(setup, n_value, band, vctrl, vdc, lock_delay + STEP_PS * 1e-12, stop, True, "closed", m_value, trim_value)
    applied = (held_sample(setup, table, start) - vdc) / slope
    found = figures(setup, table, target, stop)

    # MODEL FROM THE SAME STEP AND RESIDUAL
    # The model's terms are measured here again at the lock point: the sscp at this trim code around VDC, the filter,
    # the held slope, the local Kvco and the delay from the sample to the pump.
    gm, gains = sscp_codes(setup, vdc)
    resistance, c1, c2 = filter_values(setup)
    errors = sampled_errors(setup, table, target, stop)
    sampled_loop = model.SampledLoop(
        kpd=gm * gains[trim_value] * dvdphi * m_value / n_value, kvco_hz_per_v=kvco,
        resistance=resistance, c1=c1, c2=c2, delay_s=pulse_delay(setup, table, stop) + 0.5 * m_value / target,
        reference_hz=REFERENCE_HZ, ring_hz=target)
    predicted = sampled_loop.step(applied, residual_ppm, len(errors))
    np.savetxt(setup.folder / "model_phase_error_ps.txt", predicted * 1e12, fmt="%.4f")
    found["step_error_pct"] = model.step_error_pct(predicted, errors, applied)
    return found | {
        "step_applied_ps": applied * 1e12, "held_slope_mv_per_ps": slope * 1e-12 * 1e3, "held_dvdphi_v_per_rad": dvdphi,
        "band": band, "kvco_mhz_per_v": kvco / 1e6, "vctrl_v": vctrl, "open_loop_residual_ppm": residual_ppm,
        "open_loop_runs": len(history), "m": m_value, "trim": trim_value} | trimmed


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


# BLOCKS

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


def sampling_deck(setup, n_value, band, vctrl, reset_release, name):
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
             f"vrefsource refsource 0 pulse(0 {{vdd}} 15n 200p 200p {half - 200e-12:.6e} {1 / REFERENCE_HZ:.6e})",
             "rref refsource ref 50", f"vrst rst 0 pwl(0 {{vdd}} {reset_release:.4e} {{vdd}} {reset_release + 1e-10:.4e} 0)",
             f".tran {step:.4e} 90n 0 {step:.4e}", ".control", "run"]
    vectors = ["v(ck)", "v(tap)", "v(sclk)", "v(pulse)", "v(div)", "v(xpfd.win_source)", "v(xpfd.win_delayed)",
               "v(xpfd.refq)", "v(xdivider.r)", "v(xdivider.tapi)"]
    body += wrdata_block(f"{name}.txt", vectors) + [".endc"]
    setup.simulate(name, "\n".join(body))
    return measure.read_wrdata(setup.folder / f"{name}.txt", ["time"] + vectors)


def window_delay(setup, table, ring):
    """The pfd's window W, from its undelayed to its delayed window signal, median over the run."""
    sources = edges(table, "v(xpfd.win_source)", setup.vdd)
    delayed = edges(table, "v(xpfd.win_delayed)", setup.vdd)
    delays = [later[0] - source for source in sources if len(later := delayed[(delayed > source) & (delayed < source + 0.5 / ring)])]
    if len(delays) < 2:
        raise BenchError("the pfd's window signal fired fewer than twice")
    return float(np.median(delays))


def sampling(setup, n_value, band, vctrl, lead):
    """dV/dphi of the tap, the pump's conduction in ring cycles, PULSE's margin to the tracking phase, the lock-point
    offset e0 and the margins of DIV's retiming flip-flop."""
    vdd = setup.vdd
    target = n_value * REFERENCE_HZ
    margins, cycles, slopes, windows, delays, offsets, setups, holds = [], [], [], [], [], [], [], []
    for phase, release in enumerate((2e-9, 2e-9 + 0.37 * n_value / target)):
        table = sampling_deck(setup, n_value, band, vctrl, release, f"sampling_n{n_value}_{phase}")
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
    return slope / (2 * np.pi * ring), ring, lead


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


def lock_level(band, presets, target):
    """VCTRL at which the band's quadratic through its three measured points reaches the target, kept in the window."""
    levels = [presets[name] for name in ("a", "mid", "b")]
    curve = np.polyfit(levels, [band.f_a_hz, band.f_mid_hz, band.f_b_hz], 2)
    low, high = levels[0] - (levels[1] - levels[0]) * 0.15 / 0.35, levels[2] + (levels[2] - levels[1]) * 0.15 / 0.35
    grid = np.linspace(low, high, 2001)
    return float(grid[np.argmin(abs(np.polyval(curve, grid) - target))])


def band_guesses(setup, levels, name):
    """Step and length of each band's run at each VCTRL level, from coarse runs of the two end bands only.

    The period grows about linearly with the bank's code, so the others are interpolated; a guess 30% off still gives
    35 to 65 steps a cycle and 12 to 21 cycles."""
    ends = oscillator_runs(setup, [(band, vctrl, 30e-12, 20e-9) for vctrl in levels for band in (0, 15)], name)
    guesses = {}
    for index, vctrl in enumerate(levels):
        if min(len(rising) for rising in ends[2 * index:2 * index + 2]) < 4:
            raise BenchError(f"an end band gave fewer than four edges at VCTRL {vctrl:.3f} V")
        fast, slow = (measure.frequency(rising[1:]) for rising in ends[2 * index:2 * index + 2])
        periods = [1 / fast + (1 / slow - 1 / fast) * code / 15 for code in range(16)]
        guesses[vctrl] = [(spice.maxstep(1 / period), 3e-9 + 16 * period) for period in periods]
    return guesses


def blocks(setup):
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

    # SAMPLER, DIVIDER AND PULSE
    found, margins, delays, slopes = {}, [], {}, {}
    # Each N runs at its band and the VCTRL that puts the ring on N times the reference, as in lock, because PULSE's
    # margin to the tracking phase shrinks with the ring's period.
    for n_value in (24, 12):
        target = n_value * REFERENCE_HZ
        band = min(mids, key=lambda code: abs(mids[code] - target))
        vctrl = lock_level(bands[band], presets, target)
        slopes[n_value], ring, lead = held_slope(setup, n_value, band, vctrl)
        figures_n, margins_n = sampling(setup, n_value, band, vctrl, lead)
        delays[n_value] = figures_n.pop(f"sample_delay_n{n_value}_s")
        found |= figures_n | {f"vctrl_n{n_value}_v": vctrl, f"held_dvdphi_n{n_value}_v_per_rad": slopes[n_value],
                              f"lock_lead_n{n_value}_ps": lead * 1e12}
        margins += margins_n
    found["pulse_margin_ps"] = measure.worst(margins, "min") * 1e12
    found["lock_offset_max_ps"] = measure.worst([abs(found[f"lock_offset_n{n}_ps"]) for n in (12, 24)])
    found["retiming_margin_ps"] = measure.worst([found[f"retiming_{side}_n{n}_ps"] for side in ("setup", "hold")
                                                 for n in (12, 24)], "min")
    found["sample_delay_ps"] = delays[24] * 1e12

    # PUMPS AND FILTER
    found |= pump_compliance(setup, presets["mid"])
    gm, gains = sscp_codes(setup, presets["mid"])
    r, c1, c2 = filter_values(setup)
    found |= {"sscp_gm_ua_per_v": gm * 1e6, "sscp_code31_ratio": gains[31], "sscp_code12_ratio": gains[12],
              "filter_r_kohm": r / 1e3, "filter_c1_pf": c1 * 1e12, "filter_c2_pf": c2 * 1e12}

    fitted = Parameters(
        corner=setup.corner, vdd=vdd, bands=bands, sscp_gm_s=gm, sscp_code_gain=gains,
        dvdphi_v_per_rad={"12": slopes[12], "24": slopes[24]}, filter_r_ohm=r, filter_c1_f=c1, filter_c2_f=c2,
        sample_delay_s=delays[24], helper_current_a=(found["helper_up_ua"] + found["helper_down_ua"]) / 2 * 1e-6,
        window_periods={"12": found["window_n12_periods"], "24": found["window_n24_periods"]},
        lock_offset_s=(found["lock_offset_n12_ps"] + found["lock_offset_n24_ps"]) / 2 * 1e-12, source=f"blocks bench at {setup.corner}, schematic")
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


# JITTER

def jitter_estimate(setup):
    """The jitter row is the specification's at the slow corner only, so other corners print no estimate."""
    if setup.corner != jitter.CORNER:
        print(f"{setup.corner}: no jitter estimate, its row is judged at {jitter.CORNER} only", file=sys.stderr)
        return {}
    temperature = float(os.environ.get("SIGNOFF_TEMP", corners.corner(setup.corner)["temp"]))
    found, frequencies, sources = jitter.estimate(setup, ROOT / "tests" / "cases" / f"parameters_{setup.corner}.json", temperature)
    jitter.write_spectra(setup.folder / "phase_noise.csv", frequencies, sources)
    return found


# VERDICT

def verdict(found, corner_name, bench="loop"):
    """Lines that hold a standalone run's figures to the specification's rows at that corner."""
    limits = tomllib.loads((ROOT / "signoff/dryss.limits.toml").read_text())
    lines, met = [], {}
    for row in limits["spec"]:
        owner, _, figure = row["figure"].partition(".")
        if owner != bench or row.get("stretch") or corner_name not in row.get("corners", [corner_name]):
            continue
        value = found.get(figure)
        bounds = " and ".join(f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row)
        if value is None:
            lines.append(f"{row['name']:24s} not measured by this run ({bounds})")
            continue
        met[row["name"]] = row.get("min", -math.inf) <= value <= row.get("max", math.inf)
        lines.append(f"{row['name']:24s} {value:10.4g} {row.get('unit', ''):4s} {bounds:14s} {'met' if met[row['name']] else 'MISSED'}")
    if not {"lock", "lock_frequency"} <= met.keys():
        lines.append(f"locked at {corner_name}: no, the lock rows were not measured")
    else:
        locked = met["lock"] and met["lock_frequency"]
        lines.append(f"locked at {corner_name}: {'yes' if locked else 'no'}, by the rows lock and lock_frequency")
    return lines


# ENTRY

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m dryss.bench")
    parser.add_argument("bench", choices=["loop", "tuning", "settle", "blocks", "jitter"])
    parser.add_argument("--n", type=int, default=24)
    parser.add_argument("--behavioural", default="", help="cells to run as behavioural stand-ins, with commas, or all")
    parser.add_argument("--corner", help="run outside signoff at this corner of the specification")
    options = parser.parse_args(arguments)
    if not 12 <= options.n <= 24:
        print(f"N = {options.n} is outside 12 to 24", file=sys.stderr)
        return 2
    behavioural = set(corners.CELLS) if options.behavioural == "all" else set(filter(None, options.behavioural.split(",")))
    if unknown := behavioural - set(corners.CELLS):
        print(f"unknown cells {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    try:
        if options.corner:
            setup = Setup.standalone(options.bench, options.corner, behavioural)
        else:
            setup = Setup.from_environment(behavioural)
        found = {"loop": lambda: loop(setup, options.n), "tuning": lambda: tuning(setup), "settle": lambda: settle(setup),
                 "blocks": lambda: blocks(setup), "jitter": lambda: jitter_estimate(setup)}[options.bench]()
    except (BenchError, spice.SimulationError, measure.MeasureError, corners.CornerError, logic.LogicRunError,
            jitter.JitterError, model.ModelError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if options.corner and options.bench == "loop":
        print("\n".join(verdict(found, options.corner)))
    seconds = sum(spent for _, spent in setup.log)
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    # Only the loop decks ask ngspice for its usage, so the other benches have no such figure.
    if seconds:
        print(f"analysis_seconds = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
