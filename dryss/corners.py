"""Corners of the specification and the kit's model cards for each, for runs outside signoff."""

import os
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "passives": "nom"},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 125, "passives": "high"},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -40, "passives": "low"},
}

# The specification's crossings, run outside CI: slow and cold, fast and hot at low supply, and passives against
# transistors.
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "passives": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.71, "temp": 125, "passives": "low"},
    "ss_low_passives": {"process": "ss", "vdd": 1.71, "temp": 125, "passives": "low"},
    "ff_high_passives": {"process": "ff", "vdd": 1.89, "temp": -40, "passives": "high"},
}

# Other points inside the specification's ranges, run outside CI where a finding needs them. At fast, hot and high
# supply the slowest band reaches least far below 0.6 GHz.
FURTHER_POINTS = {
    "ff_hot_high_supply": {"process": "ff", "vdd": 1.89, "temp": 125, "passives": "low"},
}

CELLS = ["bias", "vco", "divider", "pfd", "helper_cp", "sspd", "sscp", "loop_filter", "dcc", "spine"]


class CornerError(ValueError):
    pass


def corner(name):
    settings = CORNERS | CROSSINGS | FURTHER_POINTS
    if name not in settings:
        raise CornerError(f"unknown corner {name!r}: choose one of {', '.join(settings)}")
    return settings[name]


def header(name):
    """Model cards, temperature and vdd of a corner, as signoff writes them for its own runs."""
    settings = corner(name)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    if not (kit / "sky130.lib.spice").exists():
        raise CornerError(f"the kit's combined models are not under {kit}: set PDK_ROOT")
    process, passives = settings["process"], settings["passives"]
    # The kit pairs typical passives with every transistor corner, so the passive cards are named here.
    rescap = "typical" if passives == "nom" else passives
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f'.include "{kit}/continuous/{part}.spice"' for part in (
        f"parameters_fet_{process}", f"parameters_res_{passives}", f"parameters_cap_{passives}",
        "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    lines += [f'.include "{kit}/corners/{process}.spice"', f'.include "{kit}/corners/{process}/specialized_cells.spice"',
              f'.include "{kit}/rescap/res_{rescap}__cap_{rescap}.spice"',
              f'.include "{kit}/rescap/res_{rescap}__cap_{rescap}__lin.spice"']
    lines += [f".temp {settings['temp']}", f".param vdd={settings['vdd']}"]
    return "\n".join(lines) + "\n"


# Drawn cells and the extraction that the benches simulate in place of their schematic, as signoff/dryss.toml gives it.
EXTRACTED = {"vco": "build/layout/vco.spice"}


def netlist(folder="build/netlist", cells=CELLS, extracted=None):
    """Every leaf cell's xschem netlist as one text, with the drawn cells' extraction in place of their schematic when
    extracted gives the project's root."""
    parts = []
    for cell in cells:
        path = Path(folder, f"{cell}.spice")
        if extracted is not None and cell in EXTRACTED:
            path = Path(extracted, EXTRACTED[cell])
            if not path.exists():
                raise CornerError(f"{path} is missing: run make drawing")
        if not path.exists():
            raise CornerError(f"{path} is missing: run make netlists")
        parts.append(path.read_text())
    return "\n".join(parts)


# When gmin and source stepping fail, ngspice falls back to a pseudo-transient operating point, by default 10 us in
# 100 ns steps, which takes tens of minutes on the core. 200 ns in 5 ns steps settles the bias and takes seconds.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\nset numdgt=10\noptran 1 1 1 5n 200n 0\n"
