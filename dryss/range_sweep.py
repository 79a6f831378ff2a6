import argparse
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

from . import corners, measure, plots, spice
from .decks import ROOT, BenchError, Setup, band_guesses, oscillator_runs
from .parameters import WINDOW

BENCH = "range_sweep"
# The tuning bench's cells, as signoff/dryss.toml lists them
CELLS = ["bias", "vco", "divider", "pfd", "helper_cp", "sspd", "dcc"]
CORNERS = [*corners.CORNERS, *corners.CROSSINGS]
BANDS = range(16)
LEVELS = ("bottom", "middle", "top")
DOCUMENT = ROOT / "doc" / "range_sweep.md"
TABLE = ROOT / "build" / BENCH / "range_sweep.csv"
PLOT = ROOT / "doc" / "plots" / "range_sweep.png"
LIMITS = ROOT / "signoff" / "dryss.limits.toml"

# The window's bottom runs at least RUN_S and twice CYCLES cycles, and every point is read over its last CYCLES
# cycles. At ff the fast bands at the window's bottom still drift by tens of percent after the tuning bench's 3 ns and
# 16 cycles, and at ff_high_passives band 2 dies out there after 20 ns, so a short run reads a start transient as the
# band's frequency.
RUN_S = 50e-9
CYCLES = 16
# A ring whose last edge is more than STOPPED_PERIODS periods before the run's end has died out.
STOPPED_PERIODS = 3
# A point whose last CYCLES cycles run more than DRIFT_PCT from the CYCLES before them is marked unsettled.
DRIFT_PCT = 1.0

# The rows judged here and the summary figure each reads
ROWS = {"range_low": "lowest_ghz", "range_high": "highest_ghz", "band_overlap": "overlap_min_pct"}


class RangeSweepError(ValueError):
    pass


# LIMITS

def limits(path=LIMITS):
    """Bound of each judged row, as ("min" or "max", value), from the specification's locked rows."""
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RangeSweepError(f"cannot read the limits in {path}: {error}") from error
    found = {}
    for row in rows:
        if row.get("name") in ROWS:
            bounds = [(kind, row[kind]) for kind in ("min", "max") if kind in row]
            if len(bounds) != 1:
                raise RangeSweepError(f"row {row['name']} in {path} has no single min or max")
            found[row["name"]] = bounds[0]
    if missing := set(ROWS) - set(found):
        raise RangeSweepError(f"{path} has no row {', '.join(sorted(missing))}")
    return found


# SUMMARY

def summary(table):
    """Range, overlap and band order of one corner from {band: (bottom, middle, top)} in GHz, stalled points at 0.

    Overlap and band step follow the tuning bench. Bands fall in frequency as the code rises, so a band's overlap is the
    next band's top over its own bottom, and a band's centre is the geometric mean of its bottom and top. A stalled
    point is left out of the range and overlap figures."""
    bands = sorted(table)
    if bands != list(BANDS):
        raise RangeSweepError(f"the summary needs bands 0 to 15, not {bands}")
    bottom = [table[band][0] for band in bands]
    top = [table[band][2] for band in bands]
    values = [value for band in bands for value in table[band]]
    running = [value for value in values if value]
    overlaps = [(top[band + 1] - bottom[band]) / bottom[band] * 100 for band in bands[:-1] if bottom[band] and top[band + 1]]
    centres = [(bottom[band] * top[band]) ** 0.5 for band in bands]
    steps = [(centres[band] - centres[band + 1]) / centres[band + 1] * 100 for band in bands[:-1] if centres[band + 1]]
    return {"lowest_ghz": min(running, default=None), "highest_ghz": max(running, default=None),
            "overlap_min_pct": min(overlaps, default=None), "band_step_min_pct": min(steps, default=None),
            "stalled_points": sum(1 for value in values if not value)}


def missed_rows(figures, bounds):
    """Rows that a corner's figures miss. A figure that could not be formed misses its row."""
    missed = []
    for row, figure in ROWS.items():
        kind, limit = bounds[row]
        value = figures[figure]
        if value is None or (value < limit if kind == "min" else value > limit):
            missed.append(row)
    return missed


# SWEEP

@dataclass
class Result:
    corner: str
    levels: tuple
    table: dict = field(default_factory=dict)
    drift: dict = field(default_factory=dict)
    error: str = ""
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0


def window_levels(vdd):
    bottom, top = WINDOW[0] * vdd, WINDOW[1] * vdd
    return bottom, (bottom + top) / 2, top


def late_frequency(rising, stop):
    """Frequency over the last CYCLES cycles and its change from the CYCLES before, or (0, None) for a ring that gave too
    few edges or died out before the run's end."""
    # A ring slower than its guess gives fewer cycles than asked, and is read over those it gave.
    if len(rising) < 4:
        return 0.0, None
    late = measure.frequency(rising[-(CYCLES + 1):])
    if stop - rising[-1] > STOPPED_PERIODS / late:
        return 0.0, None
    if len(rising) < 2 * CYCLES + 1:
        return late, None
    early = measure.frequency(rising[-(2 * CYCLES + 1):-CYCLES])
    return late, (late - early) / early * 100


def band_points(setup, band, levels, guesses):
    """One band at the window's levels in one deck at the guessed step, as (frequency in Hz, drift in %) with 0 for a
    stalled point."""
    runs = []
    for index, level in enumerate(levels):
        step, stop = guesses[level][band]
        period = (stop - 3e-9) / 16
        # Only the window's bottom, where the ring runs on least current, starts slowly enough to need the long run.
        if index == 0:
            stop = max(RUN_S, 3e-9 + (2 * CYCLES + 2) * period)
        runs.append((band, level, step, stop))
    found = oscillator_runs(setup, runs, f"band{band}")
    return [late_frequency(rising, stop) for (_, _, _, stop), rising in zip(runs, found)]


def say(line):
    """A progress line in one write, so that the lines of corners running at once do not interleave."""
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sweep_corner(name):
    """Every band at the window's three levels at one corner, one deck a band after the coarse runs of the end bands."""
    started, spent = time.monotonic(), children_cpu()
    settings = corners.corner(name)
    result = Result(name, window_levels(settings["vdd"]))
    say(f"{name}: started, VDD {settings['vdd']:.2f} V, {settings['temp']} C, VCTRL "
        f"{', '.join(f'{level:.3f}' for level in result.levels)} V")
    try:
        setup = Setup.standalone(BENCH, name, cells=CELLS)
        guesses = band_guesses(setup, result.levels, "coarse")
        # Each band runs in a deck of its own, so that its frequencies print as it ends. Every point solves its own
        # operating point in either case, and tt read the tuning bench's one-deck figures to the last digit.
        for band in BANDS:
            found = band_points(setup, band, result.levels, guesses)
            result.table[band] = tuple(value / 1e9 for value, _ in found)
            result.drift[band] = tuple(drift for _, drift in found)
            say(f"{name}: band {band:2d}: {' / '.join(point_text(value, drift) for value, drift in zip(result.table[band], result.drift[band]))} GHz")
    except (BenchError, spice.SimulationError, measure.MeasureError, corners.CornerError, OSError) as error:
        result.error = str(error)
    result.cpu_seconds = children_cpu() - spent
    result.wall_seconds = time.monotonic() - started
    ending = f"failed: {result.error}" if result.error else "finished"
    say(f"{name}: {ending}, {result.cpu_seconds / 60:.1f} min of ngspice CPU, {result.wall_seconds / 60:.1f} min wall")
    return result


# RECORD

def frequency_text(value):
    return f"{value:.4f}" if value else "stalled"


def unsettled(drift):
    return drift is not None and abs(drift) > DRIFT_PCT


def point_text(value, drift):
    return frequency_text(value) + (f" (drifting {drift:+.1f}%)" if unsettled(drift) else "")


def unsettled_points(result):
    return sum(1 for drifts in result.drift.values() for drift in drifts if unsettled(drift))


def figure_text(value, digits):
    return "none" if value is None else f"{value:.{digits}f}"


def verdict(result, bounds):
    if result.error:
        return "failed: " + result.error.replace("|", "/")
    figures = summary(result.table)
    missed = missed_rows(figures, bounds)
    text = "missed " + ", ".join(missed) if missed else "met"
    # A stalled point breaks the band search's order even where the three rows hold.
    if figures["stalled_points"]:
        text += f", but {figures['stalled_points']} points stalled"
    if count := unsettled_points(result):
        text += f", {count} points still drifting"
    return text


def summary_cells(result, bounds):
    """The summary's figures of one corner as text, in the order of both summary tables."""
    if result.error:
        return ["", "", "", "", "", "", verdict(result, bounds)]
    figures = summary(result.table)
    return [figure_text(figures["lowest_ghz"], 3), figure_text(figures["highest_ghz"], 3),
            figure_text(figures["overlap_min_pct"], 1), figure_text(figures["band_step_min_pct"], 2),
            str(figures["stalled_points"]), str(unsettled_points(result)), verdict(result, bounds)]


def revision():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    try:
        commit = git("rev-parse", "--short", "HEAD")
        dirty = git("status", "--porcelain")
    except (OSError, subprocess.CalledProcessError) as error:
        raise RangeSweepError(f"git could not name the commit: {error}") from error
    return commit + (" with local changes" if dirty else "")


def bound_text(bounds):
    words = {"min": "at least", "max": "at most"}
    units = {"range_low": " GHz", "range_high": " GHz", "band_overlap": "%"}
    return ", ".join(f"{row} {words[kind]} {value:g}{units[row]}" for row, (kind, value) in bounds.items())


def document(results, bounds, commit, workers, wall_seconds):
    lines = ["Generated by `make range-sweep` (dryss/range_sweep.py). Do not edit this file: run the target again.", "",
             "# Range sweep of the drawn oscillator", "",
             f"Run on commit {commit}. The figures come from the extracted layout of the vco (build/layout/vco.spice, "
             f"signoff's extraction with the parallel fingers folded) with the other cells ({', '.join(cell for cell in CELLS if cell != 'vco')}) "
             "as schematics, the tuning bench's cells.", "",
             f"Every band runs at the tuning window's bottom, middle and top ({WINDOW[0]:.2f}, "
             f"{sum(WINDOW) / 2:.2f} and {WINDOW[1]:.2f} of the corner's VDD) in the oscillator deck with the divider's "
             "front (dryss/decks.py), one deck a band at 50 steps a cycle. The middle and top run 3 ns and 16 cycles "
             "as in the tuning bench. The bottom, where the ring starts slowest, runs at least "
             f"{RUN_S * 1e9:.0f} ns and {2 * CYCLES} cycles. Every point is read over its last {CYCLES} cycles. A "
             f"point whose ring gives too few CK edges or stops more than {STOPPED_PERIODS} periods before the run's end "
             "is stalled. It reads 0 in the CSV and is left out of the range and overlap figures. A point whose last "
             f"{CYCLES} cycles run more than {DRIFT_PCT:g}% from the {CYCLES} before them is marked drifting, with that "
             "change: its ring has not settled by the run's end, and its figure is the latest reading.", "",
             "- Lowest and highest are the slowest and fastest running points at any level.",
             "- A band's overlap is the next band's top over its own bottom, less one. A band's centre is the geometric "
             "mean of its bottom and top. Both follow the tuning bench.",
             "- A band with a stalled end has no centre, so its step against the next band reads -100%, as in the "
             "tuning bench: the band search's order breaks there.",
             f"- Limits from the specification: {bound_text(bounds)}.", "",
             "## Summary", "",
             "| corner | lowest (GHz) | highest (GHz) | least overlap (%) | least band step (%) | stalled points | drifting points | verdict |",
             "|---|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join([result.corner, *summary_cells(result, bounds)]) + " |" for result in results]
    cpu = sum(result.cpu_seconds for result in results)
    lines += ["", f"The sweep took {cpu / 60:.0f} min of ngspice CPU and {wall_seconds / 60:.0f} min wall, {workers} "
              f"{'corners' if workers > 1 else 'corner'} at once on a shared 8-core machine.", ""]
    for result in results:
        settings = corners.corner(result.corner)
        lines += [f"## {result.corner}", "",
                  f"Transistors {settings['process']}, passives {settings['passives']}, VDD {settings['vdd']:.2f} V, "
                  f"{settings['temp']} C, {result.cpu_seconds / 60:.1f} min of ngspice CPU.", ""]
        if result.error:
            lines += [f"The corner failed: {result.error}", ""]
        if not result.table:
            continue
        lines += ["| band | " + " | ".join(f"{level} {vctrl:.3f} V (GHz)" for level, vctrl in zip(LEVELS, result.levels)) + " |",
                  "|---|---|---|---|"]
        lines += [f"| {band} | " + " | ".join(point_text(value, drift) for value, drift in zip(values, result.drift.get(band, (None,) * 3))) + " |"
                  for band, values in sorted(result.table.items())]
        lines.append("")
    return "\n".join(lines)


def csv_text(results):
    rows = ["corner,band,level,vctrl,frequency_ghz,drift_pct"]
    for result in results:
        for band, values in sorted(result.table.items()):
            drifts = result.drift.get(band, (None,) * len(LEVELS))
            rows += [f"{result.corner},{band},{level},{vctrl:.4f},{value:.5f},{'' if drift is None else f'{drift:.3f}'}"
                     for level, vctrl, value, drift in zip(LEVELS, result.levels, values, drifts)]
    return "\n".join(rows) + "\n"


def summary_lines(results, bounds):
    lines = ["", "corner            lowest  highest  overlap     step  stalled  drifting  verdict"]
    widths = (6, 7, 7, 8, 7, 8)
    for result in results:
        cells = summary_cells(result, bounds)
        lines.append(f"{result.corner:17s} " + "  ".join(f"{cell:>{width}s}" for cell, width in zip(cells, widths))
                     + f"  {cells[-1]}")
    return lines


# COMMAND

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m dryss.range_sweep")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners and crossings to sweep, with commas")
    parser.add_argument("--jobs", type=int, default=3, help="corners run at once, one ngspice process each")
    options = parser.parse_args(arguments)
    names = [name for name in options.corners.split(",") if name]
    if unknown := [name for name in names if name not in CORNERS]:
        print(f"unknown corners {', '.join(unknown)}: choose from {', '.join(CORNERS)}", file=sys.stderr)
        return 2
    if not names or options.jobs < 1:
        print("give at least one corner and one job", file=sys.stderr)
        return 2
    try:
        bounds = limits()
        commit = revision()
    except RangeSweepError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    workers = min(options.jobs, len(names))
    say(f"range sweep: {', '.join(names)}, {len(BANDS)} bands x {len(LEVELS)} levels each, {workers} at once")
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(sweep_corner, names))
    wall_seconds = time.monotonic() - started
    # The record is written whatever failed, and the exit code says whether every corner ran.
    DOCUMENT.write_text(document(results, bounds, commit, workers, wall_seconds))
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text(csv_text(results))
    plots.range_sweep(TABLE, PLOT)
    print("\n".join(summary_lines(results, bounds)))
    cpu = sum(result.cpu_seconds for result in results)
    print(f"\n{cpu / 60:.1f} min of ngspice CPU, {wall_seconds / 60:.1f} min wall")
    print(f"wrote {DOCUMENT.relative_to(ROOT)}, {PLOT.relative_to(ROOT)} and {TABLE.relative_to(ROOT)}")
    return 1 if any(result.error for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
