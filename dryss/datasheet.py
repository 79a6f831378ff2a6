import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import corners, plots, sources

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
SAMPLE = re.compile(r"(tt|ss|ff) sample (\d+)")
FIGURE_LINE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)")
# Each configuration's limits in the order that the table gives them.
CONFIGURATIONS = {"dryss": ["signoff/dryss.limits.toml", "signoff/dryss.toml"], "vco": ["signoff/vco.limits.toml"]}
PLOT_NAMES = {"tuning": "datasheet_tuning.png", "range_sweep": "range_sweep.png",
              "phase_noise": "datasheet_phase_noise_ss.png", "layout": "vco_layout.png"}
SIZE = (8, 5)


class DatasheetError(RuntimeError):
    """A report, section or figure that the datasheet needs and the run does not hold."""


# READING THE RUN
def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"no sign-off report {path}: run make signoff")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from error
    for key in ("figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path} has no section {key}")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path} has no spec check")
    return report


def read_values(folder):
    """signoff's spec/values.csv as {row: [(where, value, unit)]}."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} lacks the columns row, where, value and unit")
        for line, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError) as error:
                raise DatasheetError(f"{path} line {line}: value {entry['value']!r} is not a number") from error
            values.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"]))
    return values


def printed_figures(path):
    """The 'name = value' figures that a bench printed in its command.log. A name printed twice is refused."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no bench log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise DatasheetError(f"{path} prints {name} twice")
        try:
            found[name] = float(text)
        except ValueError as error:
            raise DatasheetError(f"{path}: {name} = {text} is not a number") from error
    return found


def printed_figure(path, name):
    found = printed_figures(path)
    if name not in found:
        raise DatasheetError(f"{path} prints no {name}")
    return found[name]


def limits_rows(root=ROOT):
    """Every [[spec]] row of the limits files, in order, with the configuration whose run judges it."""
    rows = []
    for configuration, names in CONFIGURATIONS.items():
        for name in names:
            path = Path(root) / name
            if not path.is_file():
                raise DatasheetError(f"no limits file {path}")
            for row in tomllib.loads(path.read_text()).get("spec", []):
                rows.append(dict(row, configuration=configuration))
    return rows


def read_pending(path):
    """signoff/pending as {name: reason}, rows named CONFIGURATION:spec:ROW and parts by a bare name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no pending list {path}")
    pending = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: no reason on the line {line!r}")
        pending[parts[0]] = parts[1].strip()
    return pending


# ONE ROW
def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "no limit"


def number(value, unit=""):
    """A figure to four significant digits without trailing zeros, whole above 1000, and a count as a whole number."""
    if not math.isfinite(value):
        raise DatasheetError(f"figure {value} is not finite")
    if not unit and value == int(value):
        return f"{int(value)}"
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def corner_figures(row, values, complete=True):
    """The row's figure at each corner, the worst mismatch sample where signoff ran samples, and a figure of no
    corner (the drawn cell's area) under its own place. Unless complete is false, a corner without a figure stops."""
    entries = values.get(row["name"], [])
    if not entries and complete:
        raise DatasheetError(f"spec/values.csv holds no figure of row {row['name']}")
    by_corner, elsewhere = {}, {}
    for where, value, _ in entries:
        sample = SAMPLE.fullmatch(where)
        corner = sample.group(1) if sample else where
        if corner in CORNERS:
            by_corner.setdefault(corner, []).append(value)
        else:
            elsewhere[where] = value
    figures = {}
    for corner, found in by_corner.items():
        if len(found) == 1:
            figures[corner] = found[0]
        elif "min" in row and "max" not in row:
            figures[corner] = min(found)
        elif "max" in row and "min" not in row:
            figures[corner] = max(found)
        else:
            raise DatasheetError(f"row {row['name']} has {len(found)} samples at {corner} and no one-sided limit")
    if complete:
        for corner in row.get("corners", () if elsewhere else CORNERS):
            if corner not in figures:
                raise DatasheetError(f"spec/values.csv holds no figure of row {row['name']} at {corner}")
    return figures, elsewhere


def verdict(row, report):
    """signoff's verdict on the row in plain words, from its item or, for a stretch row, from its note."""
    spec = report["checks"]["spec"]
    if row.get("stretch"):
        prefix = f"stretch row {row['name']}, "
        notes = [note for note in spec.get("notes", []) if note.startswith(prefix)]
        if len(notes) != 1:
            raise DatasheetError(f"the report has no note on stretch row {row['name']}")
        words = notes[0][len(prefix):].split(":", 1)[0]
        # signoff's words name its own netlist column, which the source column replaces.
        words = re.sub(r" on the (schematic|layout)$", "", words)
        return {"status": words, "words": f"{words} (stretch, gates nothing)", "text": notes[0].split(":", 1)[-1]}
    items = [item for item in spec.get("items", []) if item.get("name") == row["name"]]
    if len(items) != 1:
        raise DatasheetError(f"the report has no item for row {row['name']}")
    item = items[0]
    words = {"pass": "met", "fail": "missed", "error": "not measured"}.get(item.get("status"))
    if words is None:
        raise DatasheetError(f"row {row['name']} has status {item.get('status')!r} in the report")
    if item.get("pending"):
        words += ", on signoff/pending"
    return {"status": item["status"], "words": words, "text": item.get("text", ""), "pending": item.get("pending")}


def figure_source(row):
    bench, _, figure = row["figure"].partition(".")
    try:
        return sources.source(bench, figure)
    except sources.SourceError as error:
        raise DatasheetError(f"row {row['name']}: {error}") from error


def result(row, report, values):
    """One line of the results table: limit, figures by corner, verdict and source."""
    judged = verdict(row, report)
    unit = row.get("unit", "")
    # A row that signoff could not measure keeps the figures of the corners that gave one.
    measured = judged["status"] not in ("error", "not measured")
    figures, elsewhere = corner_figures(row, values, complete=measured)
    cells = {corner: number(value, unit) for corner, value in figures.items()}
    cells |= {corner: "no value" for corner in row.get("corners", CORNERS) if corner not in cells and not measured}
    # A figure of no corner, the drawn cell's area, goes in the first column with its place.
    for where, value in elsewhere.items():
        cells = {"tt": f"{number(value, unit)} ({where})", "ss": "one figure", "ff": "one figure"}
    for corner in CORNERS:
        cells.setdefault(corner, f"judged at {', '.join(row['corners'])} only" if "corners" in row else "no value")
    return dict(row, cells=cells, verdict=judged, source=figure_source(row))


def worst(row, report, values):
    """The row's worst figure in the run and where, as the report gives it."""
    figure = report["figures"].get(f"spec.{row['name']}")
    if figure is None:
        return "no value in this run"
    places = [where for where, value, _ in values.get(row["name"], []) if value == figure]
    unit = row.get("unit", "")
    return f"{number(figure, unit)} {unit}".strip() + (f" at {places[0]}" if places else "")


# THE PROJECT'S OWN TABLES
def markdown_table(text, heading, source):
    """The first table under a heading of a Markdown note, as a header and rows."""
    match = re.search(rf"^#+ {re.escape(heading)}\s*$", text, re.MULTILINE)
    if not match:
        raise DatasheetError(f"{source} has no section {heading}")
    lines = text[match.end():].splitlines()
    table = []
    for line in lines:
        if line.startswith("|"):
            table.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif table or line.startswith("#"):
            break
    if len(table) < 3:
        raise DatasheetError(f"{source} has no table under {heading}")
    return table[0], table[2:]


def subcircuit_ports(path, name):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt {name} (.*?)$((?:\n\+.*$)*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{path} has no subcircuit {name}")
    return (match.group(1) + " " + match.group(2).replace("\n+", " ")).split()


def module_ports(path):
    text = Path(path).read_text()
    match = re.search(r"module\s+\w+\s*\((.*?)\);", text, re.DOTALL)
    if not match:
        raise DatasheetError(f"{path} has no module header")
    return re.findall(r"(?:input|output)\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", match.group(1))


def bus_names(text):
    """'EN_BIAS, EN_SSCP' or 'BAND[3:0]' as their names without the bit range."""
    return [re.sub(r"\[.*\]$", "", name.strip()) for name in text.split(",")]


# Core ports by bus, with direction and use. Every port of spice/dryss.spice must be here and no other.
CORE_PINS = [
    ("VDD, VSS", "supply", "1.8 V supply and ground"),
    ("REF", "in", "50 MHz reference"),
    ("SPINE_FAR", "out", "core clock at the spine's far end, 0.6 to 1.2 GHz"),
    ("EN_BIAS, EN_SSCP, EN_HELPER, EN_DCC", "in", "block enables from the logic"),
    ("BYPASS", "in", "precharges the vco's ring bias filter, high in IDLE and BIAS"),
    ("RST", "in", "divider reset"),
    ("PRESET, PSEL1, PSEL0", "in", "loop filter presets: 00 mid, 01 preset a, 10 preset b"),
    ("BAND3 to BAND0", "in", "vco band, 0 fastest"),
    ("N4 to N0", "in", "divide ratio, 12 to 24"),
    ("M2 to M0", "in", "sscp conduction in ring cycles"),
    ("TRIM4 to TRIM0", "in", "sscp output trim"),
    ("DIV", "out", "divided clock, to the logic's counter"),
    ("INWIN", "out", "pfd window flag, to the logic"),
]


def expand(names):
    expanded = []
    for name in names.split(", "):
        bus = re.fullmatch(r"([A-Z_]+)(\d+) to \1(\d+)", name)
        if bus:
            stem, high, low = bus.group(1), int(bus.group(2)), int(bus.group(3))
            expanded += [f"{stem}{bit}" for bit in range(high, low - 1, -1)]
        else:
            expanded.append(name)
    return expanded


def pin_tables(root=ROOT):
    ports = subcircuit_ports(Path(root) / "spice/dryss.spice", "dryss")
    described = [port for names, _, _ in CORE_PINS for port in expand(names)]
    if sorted(ports) != sorted(described):
        missing, extra = set(ports) - set(described), set(described) - set(ports)
        raise DatasheetError(f"the core's pins differ from spice/dryss.spice: undescribed {sorted(missing)}, "
                             f"not in the subcircuit {sorted(extra)}")
    note = Path(root) / "doc/notes/logic.md"
    header, rows = markdown_table(note.read_text(), "Ports", "the logic note")
    rtl = module_ports(Path(root) / "rtl/dryss_logic.sv")
    listed = [name for row in rows for name in bus_names(row[0])]
    if sorted(listed) != sorted(rtl):
        raise DatasheetError(f"the logic note's ports {sorted(listed)} differ from rtl/dryss_logic.sv's {sorted(rtl)}")
    return CORE_PINS, (header, rows)


def register_table(root=ROOT):
    header, rows = markdown_table((Path(root) / "doc/notes/logic.md").read_text(), "Registers", "the logic note")
    text = (Path(root) / "rtl/dryss_logic.sv").read_text()
    addresses = {name: int(value) for name, value in re.findall(r"ADDR_(\w+)\s*=\s*3'd(\d+)", text)}
    noted = {row[1]: int(row[0]) for row in rows}
    if noted != addresses:
        raise DatasheetError(f"the logic note's registers {noted} differ from rtl/dryss_logic.sv's {addresses}")
    return header, rows


def operating_conditions(root=ROOT):
    """The corners of dryss/corners.py, checked against the locked limits' corners, and the crossings."""
    limits = tomllib.loads((Path(root) / "signoff/dryss.limits.toml").read_text()).get("corner", [])
    locked = {entry["name"]: {"process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"],
                              "passives": entry.get("res", "nom")} for entry in limits}
    if locked != corners.CORNERS:
        raise DatasheetError("dryss/corners.py's corners differ from signoff/dryss.limits.toml's")
    table = [(name, settings, "every sign-off bench") for name, settings in corners.CORNERS.items()]
    table += [(name, settings, "range sweep and each block's shortest bench, outside sign-off") for name, settings in
              corners.CROSSINGS.items()]
    return table


# POWER AND AREA
def largest_over_samples(spec, corner, name):
    folders = sorted(Path(spec, "duty").glob(f"{corner}_sample_*"))
    if not folders:
        raise DatasheetError(f"no duty bench folder at {corner} under {spec}")
    return max(printed_figure(folder / "command.log", name) for folder in folders), len(folders)


def power_table(spec):
    rows = []
    for label, name, scale in (("dcc", "dcc_power_uw", 1e-3), ("spine buffer with its 1 pF wire", "spine_power_mw", 1)):
        cells, samples = {}, set()
        for corner in CORNERS:
            value, count = largest_over_samples(spec, corner, name)
            cells[corner], samples = number(value * scale, "mW"), samples | {count}
        rows.append((label, cells, f"duty bench, 1.2 GHz, the larger of the two inputs, largest of "
                                   f"{'/'.join(map(str, sorted(samples)))} mismatch samples",
                     sources.source("duty", name)))
    logic = printed_figure(Path(spec, "flow/tt/command.log"), "power_mw")
    rows.append(("control logic, clocked by REF at 50 MHz", {"tt": number(logic, "mW"), "ss": "typical corner only",
                                   "ff": "typical corner only"}, "flow, OpenSTA's estimate",
                 sources.source("flow", "power_mw")))
    for n_value, name in ((24, "power_mw"), (12, "power_n12_mw")):
        frequency = number(n_value * 0.05, "GHz")
        cells = {corner: number(printed_figure(Path(spec, "loop", corner, "command.log"), name), "mW")
                 for corner in CORNERS}
        rows.append((f"whole core at N = {n_value} ({frequency} GHz), dcc and spine included", cells,
                     "loop bench, locked", sources.source("loop", name)))
    return rows


def area_table(spec, vco_report):
    area = vco_report["figures"].get("vco.area_um2")
    if area is None:
        raise DatasheetError("the vco report holds no figure vco.area_um2")
    flow = printed_figures(Path(spec, "flow/tt/command.log"))
    for name in ("area_um2", "cells", "flip_flops"):
        if name not in flow:
            raise DatasheetError(f"the flow's command.log prints no {name}")
    return [("vco with its band bank, bounding box of the drawing", number(area, "um2"),
             sources.source("vco", "area_um2")),
            (f"control logic, standard cells ({int(flow['cells'])} cells, {int(flow['flip_flops'])} flip-flops)",
             number(flow["area_um2"], "um2"), sources.source("flow", "area_um2"))]


# PLOTS
def lock_files(folder):
    for run in (folder, folder / "n12"):
        for name in ("phase_error_ps.txt", "model_phase_error_ps.txt", "closed.txt"):
            if not (run / name).is_file():
                raise DatasheetError(f"the loop bench left no {run / name}")


def make_plots(build, spec, jitter_measured, out):
    """Every plot into out, returning the names written. A plot's input that is missing stops the generator."""
    out.mkdir(parents=True, exist_ok=True)
    tuning = {corner: spec / "tuning" / corner for corner in CORNERS}
    for folder in tuning.values():
        if not (folder / "tuning.csv").is_file():
            raise DatasheetError(f"the tuning bench left no {folder / 'tuning.csv'}")
    loops = {corner: spec / "loop" / corner for corner in CORNERS}
    for folder in loops.values():
        lock_files(folder)
    jitter = spec / "jitter" / "ss"
    if jitter_measured and not (jitter / "phase_noise.csv").is_file():
        raise DatasheetError(f"the jitter bench gave its rows but left no {jitter / 'phase_noise.csv'}")
    layout = out / PLOT_NAMES["layout"]
    if not layout.is_file():
        raise DatasheetError(f"no {layout}: run make layout")

    written = {"tuning": PLOT_NAMES["tuning"]}
    plots.tuning_corners(tuning, out / PLOT_NAMES["tuning"])
    # The range sweep is a make target of its own, so its committed plot is linked, as the layout's is.
    if not (out / PLOT_NAMES["range_sweep"]).is_file():
        raise DatasheetError(f"no {out / PLOT_NAMES['range_sweep']}: run make range-sweep")
    written["range_sweep"] = PLOT_NAMES["range_sweep"]
    for corner, folder in loops.items():
        written[f"lock_{corner}"] = f"datasheet_lock_{corner}.png"
        plots.lock(folder, corner, path=out / written[f"lock_{corner}"], size=SIZE)
    if jitter_measured:
        plots.phase_noise(jitter, "ss", path=out / PLOT_NAMES["phase_noise"], size=SIZE)
        written["phase_noise"] = PLOT_NAMES["phase_noise"]
    return written


# WRITING
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def run_words(report, run):
    """The run as given, with signoff's version and verdict from its report."""
    return f"{run}, signoff {report.get('version', 'of no stated version')}, verdict {report.get('verdict')}"


def default_run(build, root=ROOT):
    """The run's name when none is given: the build folder and the commit of the tree that holds it."""
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
        if done.returncode:
            raise DatasheetError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
        return done.stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    dirty = " with local changes" if git("status", "--porcelain", "--untracked-files=no") else ""
    return f"the sign-off run in {build} of commit {commit}{dirty}"


def unit_text(entry):
    """The limits' unit, or else the one that the figure's name ends in, or a count."""
    if entry.get("unit"):
        return entry["unit"]
    suffix = entry["figure"].rsplit("_", 1)[-1]
    return suffix if suffix in ("ppm", "ps", "ns", "pct", "mw", "ghz", "mhz") else "count"


OVERVIEW = """\
Dryss is an integer-N sub-sampling PLL on SKY130. It makes the 0.6 to 1.2 GHz core clock of a many-core accelerator
from a 50 MHz reference, with N from 12 to 24 in 50 MHz steps, and drives it through a duty-cycle corrector into a
clock spine of 1 pF. It runs from 1.8 V, 5% either way, over a junction range of -40 to 125 C.

A sampling phase detector samples the ring oscillator's tap at each reference edge and drives a sub-sampling charge
pump, so the divider's noise is not multiplied by N squared. A helper frequency loop (divider, pfd with a lock window,
helper pump) pulls the oscillator into capture and is turned off once the pfd's error stays inside its window for 32
reference cycles. The control logic, clocked by the reference, sequences start-up, searches the 16 bands of the
oscillator's bank, trims the pump's gain from two 256-cycle counts and watches for loss of lock. Every analog block is
a transistor-level schematic on the kit's devices, and the oscillator with its band bank is drawn and extracted."""


def write(build, root=ROOT, out=None, run=None):
    """The datasheet at out, doc/datasheet.md unless given, with its plots in the plots folder beside it."""
    build = Path(build)
    run = run or default_run(build, root)
    out = Path(out) if out else Path(root) / "doc/datasheet.md"
    plot_folder = out.parent / "plots"
    folders = {name: build / "signoff" / name for name in CONFIGURATIONS}
    reports = {name: read_report(folder) for name, folder in folders.items()}
    values = {name: read_values(folder) for name, folder in folders.items()}
    spec = folders["dryss"] / "spec"
    pending = read_pending(Path(root) / "signoff/pending")

    results = [result(row, reports[row["configuration"]], values[row["configuration"]])
               for row in limits_rows(root)]
    jitter_rows = [entry for entry in results if entry["figure"] == "jitter.rms_ps"]
    jitter_measured = all(entry["verdict"]["status"] not in ("error", "not measured") for entry in jitter_rows)
    core_pins, logic_pins = pin_tables(root)
    registers = register_table(root)
    conditions = operating_conditions(root)
    power = power_table(spec)
    area = area_table(spec, reports["vco"])
    written = make_plots(build, spec, jitter_measured, plot_folder)
    link = Path("plots")

    lines = ["Generated by `make datasheet` (dryss/datasheet.py) from the last sign-off run. Do not edit it, because "
             "the next run writes it again.", "", "# Dryss datasheet", "",
             "Jitter and phase noise are model estimates from .noise and the impulse sensitivity function, not "
             "simulations of noise in time. The control logic's power is OpenSTA's estimate from an assumed activity "
             "of 0.1 transitions a reference cycle on each data input.", ""]
    lines += OVERVIEW.splitlines() + [""]

    lines += ["## Pins", "", "The core (spice/dryss.spice, the level above the leaf schematics in xschem/):", ""]
    lines += table(["pin", "direction", "use"], core_pins) + [""]
    lines += ["The control logic (rtl/dryss_logic.sv):", ""]
    lines += table(*logic_pins) + [""]

    lines += ["## Registers", "", "The control logic's register port, 16 bits at eight addresses, written on REF's "
              "rising edge and read combinationally from REG_ADDR.", ""]
    lines += table(*registers) + [""]

    lines += ["## Operating conditions", "",
              "Every sign-off bench runs at the three corners. The crossings that the specification's ranges allow "
              "are run outside sign-off (doc/notes/crossings.md).", ""]
    lines += table(["corner", "process", "VDD (V)", "temperature (C)", "resistors and capacitors", "run by"],
                   [(name, settings["process"], f"{settings['vdd']:g}", f"{settings['temp']:g}",
                     settings["passives"], use) for name, settings, use in conditions]) + [""]

    lines += ["## Results", "",
              f"Core rows from signoff/dryss.toml, {run_words(reports['dryss'], run)}. Drawn vco rows from "
              f"signoff/vco.toml, {run_words(reports['vco'], run)}.", "",
              "Each figure is the row's figure at that corner, the worst of the mismatch samples where the row has "
              "them. The verdict is signoff's, and the source is the project's own table of sources "
              "(dryss/sources.py). A stretch row gates nothing.", ""]
    lines += table(["row", "limit", "unit", "tt", "ss", "ff", "verdict", "source", "run"],
                   [(entry["name"], limit_text(entry), unit_text(entry), *(entry["cells"][corner]
                                                                                     for corner in CORNERS),
                     entry["verdict"]["words"], entry["source"], entry["configuration"]) for entry in results])
    lines += [""]

    lines += ["## Plots", "", "### Tuning", "",
              f"![vco bands at the window's edges at tt, ss and ff]({link / written['tuning']})", "",
              "Every band at the tuning window's two edges, from the tuning bench of the sign-off run at each corner "
              "(tuning.csv).", ""]
    lines += [f"![range sweep]({link / written['range_sweep']})", "",
              "Every band at the window's bottom, middle and top at the corners and crossings, from `make range-sweep`, "
              "a run apart from the sign-off run that names its commit in doc/range_sweep.md. A cross marks a stalled "
              "point.", ""]
    lines += ["### Lock", ""]
    for corner in CORNERS:
        lines += [f"![lock at {corner}]({link / written[f'lock_{corner}']})", ""]
    lines += ["A 20 ps reference step at N = 24 and 12, the transistors against the model, and VCTRL, from the loop "
              "bench's records in the sign-off run.", ""]
    lines += ["### Phase noise", ""]
    if "phase_noise" in written:
        lines += [f"![phase noise by source at ss]({link / written['phase_noise']})", "",
                  "Phase noise in lock by source at ss, a model estimate from .noise and the impulse sensitivity "
                  "function, from the jitter bench of the sign-off run.", ""]
    else:
        reason = next(entry["verdict"]["text"] for entry in jitter_rows
                      if entry["verdict"]["status"] in ("error", "not measured"))
        lines += [f"Not plotted. The jitter bench of this run gave no value: {reason}", ""]
    lines += ["### Layout", "", f"![the drawn vco]({link / PLOT_NAMES['layout']})", "",
              "The drawn vco with its band bank, from `make layout`.", ""]

    lines += ["## Power", "",
              "Supply power at 1.2 GHz unless the block names another frequency. The whole core's figure comes "
              "from the locked loop run and holds the dcc and the spine. The logic sits outside it.", ""]
    lines += table(["block", "tt (mW)", "ss (mW)", "ff (mW)", "bench", "source"],
                   [(label, *(cells[corner] for corner in CORNERS), bench, source)
                    for label, cells, bench, source in power]) + [""]

    lines += ["## Area", ""]
    lines += table(["block", "area (um2)", "source"], area) + [""]

    lines += ["## Rows not met", "",
              "Every row that this run missed or could not measure, stretch rows included, with its worst figure "
              "and the reason that signoff/pending gives.", ""]
    unmet = [entry for entry in results if not entry["verdict"]["status"].startswith(("pass", "met"))
             and entry["verdict"]["status"] != "measured"]
    listed = []
    for entry in unmet:
        reason = entry["verdict"].get("pending") or pending.get(f"{entry['configuration']}:spec:{entry['name']}")
        if not reason:
            reason = ("a stretch row, which gates nothing" if entry.get("stretch") else "not on signoff/pending")
            reason += f". signoff: {entry['verdict']['text'].strip()}"
        listed.append((entry["name"], limit_text(entry), worst(entry, reports[entry["configuration"]],
                                                               values[entry["configuration"]]),
                       entry["verdict"]["words"], reason))
    lines += table(["row", "limit", "worst figure", "verdict", "reason"], listed) if listed else ["Every row is met."]
    # The project's own items, such as the misses at the crossings, carry no configuration in their names.
    items = [(name, reason) for name, reason in pending.items() if ":" not in name]
    if items:
        lines += ["", "The project's other open items, from signoff/pending:", ""]
        lines += table(["item", "reason"], items)
    out.write_text("\n".join(lines) + "\n")
    return out


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m dryss.datasheet")
    parser.add_argument("--build", default="build", help="folder holding the sign-off run's signoff/dryss and "
                                                         "signoff/vco")
    parser.add_argument("--out", help="the datasheet to write, doc/datasheet.md unless given")
    parser.add_argument("--run", help="the run's name in the datasheet, the build folder and its tree's commit unless given")
    options = parser.parse_args(arguments)
    try:
        path = write(options.build, out=options.out, run=options.run)
    except (DatasheetError, sources.SourceError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
