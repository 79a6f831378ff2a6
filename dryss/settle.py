import dataclasses
import re

import numpy as np

from . import measure, spice
from .decks import (BenchError, TRANSIENT_OPTIONS, bit_sources, edges, joined_lines, longer_coarse_frequency,
                    oscillator_deck, oscillator_frequencies, oscillator_runs, subcircuit, wrdata_block)
from .parameters import PRESETS, REFERENCE_HZ, WINDOW

# The logic's sequence after BYPASS falls: the band search's first count starts after its 8 settle cycles, and the
# trim's last count ends 360 + 544 cycles after the search starts.
BIAS_CYCLES = 64
FIRST_COUNT_CYCLES = 8
TRIM_END_CYCLES = 360 + 544


# The ss corner already runs at 1.71 V with high passives, so the same models at -40 C give the slow and cold crossing.
COLD_CORNER = "ss"
COLD_TEMPERATURE = -40


def settle(setup):
    """The band step's settling and band 0 with doubled wire loads, apart from the tuning curves so that a fault on the
    bands reruns only those. At ss the ring bias's release runs a second time at slow and cold."""
    found = band_settle(setup) | doubled_wires(setup) | bypass_release(setup)
    if setup.corner == COLD_CORNER:
        cold = bypass_release(cold_setup(setup))
        found |= {"bypass_release_cold_ppm": cold["bypass_release_ppm"], "bypass_tau_cold_ns": cold["bypass_tau_ns"],
                  "bypass_short_cold_uv": cold["bypass_short_uv"]}
    return found


def cold_setup(setup):
    """The corner's own models, supply and passives at -40 C, in a folder of their own."""
    text = setup.header.read_text()
    temperatures = re.findall(r"(?im)^\.temp\b.*$", text)
    if len(temperatures) != 1:
        raise BenchError(f"{setup.header} sets the temperature {len(temperatures)} times, expected once")
    folder = setup.folder / "cold"
    folder.mkdir(exist_ok=True)
    header = folder / "header.spice"
    header.write_text(text.replace(temperatures[0], f".temp {COLD_TEMPERATURE}"))
    return dataclasses.replace(setup, folder=folder, header=header.resolve(), netlist=setup.netlist.resolve())


# Ring nets whose parasitic capacitance the doubled-wire case doubles. An extracted netlist keeps these names.
RING_NETS = ("R1", "R2", "R3", "TAP")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def spice_value(text):
    """A plain SPICE number with an optional scale letter, or None for an expression."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnu]?)f?", text.strip().lower())
    return float(found[1]) * SCALE.get(found[2], 1.0) if found else None


def parasitic_cards(block, nets):
    """The capacitor cards of a subcircuit that touch any of the nets, as (first node, second node, farads).

    In the schematic these cards are the estimated wire loads, the drawn stage's stand-in and its plate couplings. In an
    extracted netlist they are the parasitics. The bank's MIM capacitors are subcircuit instances and are not counted."""
    wanted = {net.lower() for net in nets}
    cards = []
    for line in joined_lines(block):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise BenchError(f"capacitor card {line.strip()!r} has no value")
        value, multiplier = spice_value(fields[3]), 1.0
        for extra in fields[4:]:
            key, _, number = extra.partition("=")
            if key.lower() == "m":
                multiplier = spice_value(number)
        if value is None or multiplier is None:
            raise BenchError(f"capacitor card {line.strip()!r} has a value that the bench cannot read")
        if {fields[1].lower(), fields[2].lower()} & wanted:
            cards.append((fields[1], fields[2], value * multiplier))
    return cards


def doubled_wires(setup):
    """Band 0 at the window's top with the parasitic capacitance on R1, R2, R3 and TAP doubled, a copy of each capacitor
    card on those nets added beside it."""
    text = setup.netlist.read_text()
    vco = subcircuit(text, "vco")
    if not vco:
        raise BenchError(f"{setup.netlist} has no vco subcircuit")
    cards = parasitic_cards(vco, RING_NETS)
    totals = {net: sum(value for first, second, value in cards if net.lower() in (first.lower(), second.lower()))
              for net in RING_NETS}
    if missing := [net for net, total in totals.items() if total <= 0]:
        raise BenchError(f"found no capacitance on {', '.join(missing)} in the vco")
    added = [f"cdoubled{index} {first} {second} {value * 1e15:.4f}f" for index, (first, second, value) in enumerate(cards)]
    body = vco[:vco.rfind("\n")]
    netlist = setup.folder / "cells_doubled_wires.spice"
    netlist.write_text(text.replace(vco, body + "\n" + "\n".join(added) + "\n.ends"))
    loaded = dataclasses.replace(setup, netlist=netlist)
    found = oscillator_frequencies(loaded, [(0, WINDOW[1] * setup.vdd)], "doubled_wires")
    return {"fmax_doubled_wires_ghz": found[0] / 1e9} | {f"doubled_{net.lower()}_ff": total * 1e15 for net, total in totals.items()}


def band_settle(setup, before=7, after=8, step_time=100e-9):
    """Frequency change of the loaded ring between 0.2-0.4 us and 0.8-1.0 us after a band step that toggles every bit.

    The step follows 100 ns of the old band. With 20 ns the figure read 8.6 ppm at tt against 3.1, its windows then
    80 ns nearer the run's start."""
    vdd = setup.vdd
    vctrl = PRESETS["mid"] * vdd
    # The old band is the faster one, so its coarse frequency sets the step.
    coarse = oscillator_runs(setup, [(before, vctrl, 30e-12, 20e-9)], "settle_coarse")[0]
    if len(coarse) < 4:
        raise BenchError(f"the oscillator gave {len(coarse)} edges at band {before}, VCTRL {vctrl:.3f} V")
    fastest = measure.frequency(coarse[1:])
    body = [line for line in oscillator_deck(setup, divider="front") if not line.startswith(("vband", "vctrl "))]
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


def last_crossing(time, error, share):
    """Time at which a falling error last passes share, log-linear between the points either side."""
    falling = measure.crossings(time, np.log(np.maximum(error, 1e-12)), np.log(share), "fall")
    if not len(falling):
        raise BenchError(f"the precharge never comes within {share:.0%} of its final value before BYPASS falls")
    return float(falling[-1])


def bypass_release(setup, band=8, delta=5e-3):
    """The ring's largest frequency move from the band search's first count to the end of the trim counts, after BYPASS
    falls, and the time constant of the bypassed filter's precharge.

    The ring bias alone runs over the 18 us, with the ring's nodes held, because the whole ring would cost about 48
    minutes of CPU. Its floor gate VG turns into frequency by a sensitivity from two short ring runs with VG held
    delta above and below its settled value, at the band search's middle band and the trim's lower preset."""
    vdd = setup.vdd
    period = 1 / REFERENCE_HZ
    release = BIAS_CYCLES * period
    first, last = release + FIRST_COUNT_CYCLES * period, release + TRIM_END_CYCLES * period
    vctrl = (WINDOW[0] + PRESETS["a"] * (WINDOW[1] - WINDOW[0])) * vdd

    # RING BIAS ALONE
    # The filter's capacitor starts empty, as after power-up, and BYPASS precharges it for the bias state's 64 cycles.
    body = [setup.includes(top=False), "vvdd vdd 0 {vdd}", "vbias_en en 0 dc {vdd}", "xbias vdd 0 en nbias pbias bias",
            "xvco vdd 0 nbias bypass vctrl band3 band2 band1 band0 ck tap vco", f"vctrl vctrl 0 dc {vctrl:.6f}",
            f"vbypass bypass 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 100e-12:.6e} 0)",
            *[f"vheld_{node} xvco.{node} 0 dc {vdd / 2:.6f}" for node in ("r1", "r2", "r3")], "vheld_tap tap 0 dc {vdd / 2}",
            *bit_sources("band", band, 4, vdd),
            ".ic v(xvco.vg)=0", f".nodeset v(xvco.vref)={0.6 * vdd:.6f}", TRANSIENT_OPTIONS, f".tran 1n {last + 100e-9:.6e} 0 1n", ".control", "run"]
    body += wrdata_block("bypass.txt", ["v(xvco.vg)", "v(xvco.vref)"]) + [".endc"]
    setup.simulate("bypass_bias", "\n".join(body))
    table = measure.read_wrdata(setup.folder / "bypass.txt", ["time", "v(xvco.vg)", "v(xvco.vref)"])
    time, gate = table["time"], table["v(xvco.vg)"]
    precharged = float(np.interp(release, time, gate))
    if precharged <= 0:
        raise BenchError(f"the floor's gate sits at {precharged:.4f} V when BYPASS falls")
    # The precharge first slews on the reference's current, so its time constant is read from the tail, from 10% to 1%
    # of the step left.
    error = np.abs(gate - precharged)[time < release] / precharged
    before = time[time < release]
    tail = [last_crossing(before, error, share) for share in (0.1, 0.01)]
    precharge_ns = (tail[1] - tail[0]) / np.log(10) * 1e9
    inside = (time >= first) & (time <= last)
    if inside.sum() < 10:
        raise BenchError("the ring bias run has too few points between the first count and the end of the trim")
    start = float(np.interp(first, time, gate))
    excursion = float(np.max(np.abs(gate[inside] - start)))

    # SENSITIVITY
    body = [line for line in oscillator_deck(setup, divider="front") if not line.startswith(("vbypass", "vband", "vctrl "))]
    body += ["vbypass bypass 0 dc 0", f"vctrl vctrl 0 dc {vctrl:.6f}", "vgate xvco.vg 0 dc 0"]
    body += bit_sources("band", band, 4, vdd)
    coarse = oscillator_runs(setup, [(band, vctrl, 30e-12, 20e-9)], "bypass_coarse")[0]
    guess = measure.frequency(coarse[1:]) if len(coarse) >= 4 else longer_coarse_frequency(setup, band, vctrl, "bypass_coarse")
    if not guess:
        raise BenchError(f"the oscillator gave fewer than four edges at band {band}, VCTRL {vctrl:.3f} V")
    step, stop = spice.maxstep(guess), 3e-9 + 24 / guess
    body += [".control"]
    for index, level in enumerate((precharged - delta, precharged + delta)):
        body += [f"alter vgate dc = {level:.6f}", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}"]
        body += wrdata_block(f"bypass_ring_{index}.txt", ["v(ck)"]) + ["destroy all"]
    body += [".endc"]
    setup.simulate("bypass_ring", "\n".join(body))
    frequencies = []
    for index in range(2):
        rising = edges(measure.read_wrdata(setup.folder / f"bypass_ring_{index}.txt", ["time", "v(ck)"]), "v(ck)", vdd)
        rising = rising[rising > 3e-9]
        if len(rising) < 10:
            raise BenchError(f"the ring gave {len(rising)} edges with its floor's gate held")
        frequencies.append(measure.frequency(rising[2:]))
    sensitivity = (frequencies[1] - frequencies[0]) / (2 * delta) / np.mean(frequencies)
    return {"bypass_release_ppm": abs(sensitivity) * excursion * 1e6, "bypass_tau_ns": precharge_ns,
            "bypass_short_uv": abs(float(table["v(xvco.vref)"][-1]) - precharged) * 1e6,
            "floor_sensitivity_pct_per_mv": sensitivity * 1e-3 * 100}
