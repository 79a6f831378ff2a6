import dataclasses
import re

from . import measure, spice
from .decks import BenchError, edges, oscillator_deck, oscillator_frequencies, oscillator_runs, wrdata_block
from .parameters import PRESETS, WINDOW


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
    vctrl = PRESETS["mid"] * vdd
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
