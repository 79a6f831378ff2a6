import dataclasses
import re

from .decks import ROOT, BenchError, band_guesses, oscillator_deck, oscillator_frequencies, subcircuit
from .parameters import WINDOW

# Devices whose saturation the window's ends must keep: the ring bias's floor and the V-to-I. An extracted netlist
# renumbers devices, so their operating point comes from a deck that holds the vco's own schematic netlist.
MARGIN_DEVICES = {"floor": "xmfl.msky130_fd_pr__nfet_01v8", "v2i": "xmv.msky130_fd_pr__nfet_01v8_lvt"}
SCHEMATIC_VCO = ROOT / "build" / "netlist" / "vco.spice"


def tuning(setup):
    vdd = setup.vdd
    low, high = WINDOW[0] * vdd, WINDOW[1] * vdd
    points = [(band, vctrl) for band in range(16) for vctrl in (low, high)]
    guesses = band_guesses(setup, (low, high), "tuning_coarse")
    found = oscillator_frequencies(setup, points, "tuning", [guesses[vctrl][band] for band, vctrl in points], stalled=True)
    stalled = sum(1 for value in found if value == 0.0)
    bottom, top = found[0::2], found[1::2]
    with open(setup.folder / "tuning.csv", "w") as table:
        table.write("band,f_low_ghz,f_high_ghz\n")
        for band in range(16):
            table.write(f"{band},{bottom[band] / 1e9:.5f},{top[band] / 1e9:.5f}\n")
            print(f"band {band:2d}: {bottom[band] / 1e9:.4f} to {top[band] / 1e9:.4f} GHz")
    # Bands fall in frequency as the code rises; each pair is the faster band's bottom against the slower one's top.
    # A stalled point reads 0 in the table and is left out of the range, overlap and span figures.
    overlaps = [(top[band + 1] - bottom[band]) / bottom[band] * 100 for band in range(15) if bottom[band] and top[band + 1]]
    spans = [(top[band] - bottom[band]) / ((top[band] + bottom[band]) / 2) * 100 for band in range(16) if bottom[band] and top[band]]
    # The band search is a binary search, so each band's centre must lie below the one before it.
    centres = [(bottom[band] * top[band]) ** 0.5 for band in range(16)]
    steps = [(centres[band] - centres[band + 1]) / centres[band + 1] * 100 for band in range(15) if centres[band + 1]]
    running = [value for value in found if value]
    if not running:
        raise BenchError("no band oscillates at either end of the window")
    return {"fmin_ghz": min(running) / 1e9, "fmax_ghz": max(top) / 1e9, "overlap_min_pct": min(overlaps),
            "span_min_pct": min(spans), "band_step_min_pct": min(steps), "stalled_points": stalled} | bias_margins(setup, (low, high))


def schematic_vco(setup):
    """The bench's cells with the vco taken from its schematic netlist, whatever the bench was given."""
    if not SCHEMATIC_VCO.exists():
        raise BenchError(f"no {SCHEMATIC_VCO} for the margins' schematic deck: run make netlists")
    schematic = subcircuit(SCHEMATIC_VCO.read_text(), "vco")
    text = setup.netlist.read_text()
    given = subcircuit(text, "vco")
    if not schematic or not given:
        raise BenchError(f"no vco subcircuit in {SCHEMATIC_VCO} or {setup.netlist}")
    netlist = setup.folder / "cells_schematic_vco.spice"
    netlist.write_text(text.replace(given, schematic, 1))
    return dataclasses.replace(setup, netlist=netlist)


def bias_margins(setup, levels):
    """Drain-source voltage above saturation of the floor and the V-to-I at band 0, at both ends of the window, from
    the vco's schematic."""
    schematic = schematic_vco(setup)
    found = {}
    for name, vctrl in zip(("low", "high"), levels):
        body = [line for line in oscillator_deck(schematic, divider="front") if not line.startswith("vctrl ")]
        body += [f"vctrl vctrl 0 dc {vctrl:.6f}", ".control", "op"]
        body += [f"print @m.xvco.{device}[{quantity}]" for device in MARGIN_DEVICES.values() for quantity in ("vds", "vdsat")]
        body += [".endc"]
        log = schematic.simulate(f"margins_{name}_schematic", "\n".join(body))
        for label, device in MARGIN_DEVICES.items():
            values = {}
            for quantity in ("vds", "vdsat"):
                match = re.search(rf"^@m\.xvco\.{re.escape(device)}\[{quantity}\]\s*=\s*(\S+)", log, re.M)
                if not match:
                    raise BenchError(f"the operating point printed no {quantity} for {device}")
                values[quantity] = float(match[1])
            found[f"{label}_margin_{name}_schematic_v"] = values["vds"] - values["vdsat"]
    return found
