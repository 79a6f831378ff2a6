import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or edge sequence that cannot be measured."""


# READING

def read_wrdata(path, names):
    """Vectors of an ngspice wrdata file (wr_singlescale, wr_vecnames), keyed by header name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Header
    _, header = lines[0]
    if _is_number(header[0]):
        raise MeasureError(f"{path}: no header line of vector names; write the file with 'set wr_vecnames'")
    if len(set(header)) != len(header):
        repeated = sorted({name for name in header if header.count(name) > 1})
        raise MeasureError(
            f"{path}: repeated column {', '.join(repeated)} in header; "
            "write the file with 'set wr_singlescale'")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing vector {', '.join(missing)} (header has {' '.join(header)})")
    if len(lines) == 1:
        raise MeasureError(f"{path}: header but no data rows")

    # Rows
    rows = lines[1:]
    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}, line {number}: {len(fields)} values, header has {len(header)} names")
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        table = None
    if table is None or not np.all(np.isfinite(table)):
        number, fields = next(
            (number, fields) for number, fields in rows if not all(_is_number(field) for field in fields))
        raise MeasureError(f"{path}, line {number}: value that is not a finite number in '{' '.join(fields)}'")

    # Time axis
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        number = lines[int(np.argmax(steps <= 0)) + 2][0]
        raise MeasureError(f"{path}, line {number}: {header[0]} is not increasing")

    return {name: table[:, column] for column, name in enumerate(header)}


def _is_number(text):
    """True for a finite number."""
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


# EDGES

def crossings(time, values, level, edge):
    """Times where values cross level on a "rise" or "fall" edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}, expected 'rise' or 'fall'")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1:
        raise MeasureError("time and values must be one-dimensional")
    if len(time) != len(values):
        raise MeasureError(f"time and values differ in length: {len(time)} and {len(values)}")
    if len(time) < 2:
        raise MeasureError(f"need at least 2 samples, got {len(time)}")

    v0, v1 = values[:-1], values[1:]
    if edge == "rise":
        found = (v0 < level) & (v1 >= level)
    else:
        found = (v0 > level) & (v1 <= level)
    t0, t1 = time[:-1][found], time[1:][found]
    v0, v1 = v0[found], v1[found]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _edge_array(edges, minimum):
    """Edge times as an array, checked for count and order."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < minimum:
        raise MeasureError(f"need at least {minimum} edges, got {edges.size}")
    if not np.all(np.isfinite(edges)):
        raise MeasureError("edge times contain NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times are not strictly increasing")
    return edges


def _line_fit(edges):
    """Intercept and slope of edge time against index, least squares."""
    index = np.arange(len(edges), dtype=float)
    index_centered = index - index.mean()
    slope = np.sum(index_centered * (edges - edges.mean())) / np.sum(index_centered**2)
    intercept = edges.mean() - slope * index.mean()
    return intercept, slope


# FREQUENCY AND PERIOD

def frequency(edges):
    """Frequency in Hz from edge times, by the least-squares period."""
    edges = _edge_array(edges, 3)
    _, mean_period = _line_fit(edges)
    return float(1.0 / mean_period)


def period(edges):
    """Mean period in seconds from edge times."""
    return 1.0 / frequency(edges)


def frequency_error_ppm(edges, target_hz):
    """Signed frequency error against target_hz in ppm."""
    if not target_hz > 0:
        raise MeasureError(f"target frequency must be positive, got {target_hz}")
    return (frequency(edges) - target_hz) / target_hz * 1e6


def duty_cycle(time, values, level):
    """High time over period in percent, over whole cycles between first and last rise."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    if len(rises) < 3:
        raise MeasureError(f"need at least two whole cycles, got {max(len(rises) - 1, 0)}")

    # High time per cycle
    high = 0.0
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasureError(f"cycle at {start:.6e} s has {len(inside)} falling crossings, expected 1")
        high += inside[0] - start
    return float(high / (rises[-1] - rises[0]) * 100.0)


# PHASE

def phase_errors(reference_edges, output_edges, output_period):
    """Nearest output edge minus each reference edge, wrapped into [-period/2, period/2)."""
    if not output_period > 0:
        raise MeasureError(f"output period must be positive, got {output_period}")
    reference_edges = _edge_array(reference_edges, 1)
    output_edges = _edge_array(output_edges, 1)

    # Nearest output edge
    after = np.searchsorted(output_edges, reference_edges)
    before = np.clip(after - 1, 0, len(output_edges) - 1)
    after = np.clip(after, 0, len(output_edges) - 1)
    to_before = output_edges[before] - reference_edges
    to_after = output_edges[after] - reference_edges
    difference = np.where(np.abs(to_before) <= np.abs(to_after), to_before, to_after)

    # Coverage
    uncovered = np.abs(difference) > output_period
    if np.any(uncovered):
        first = reference_edges[np.argmax(uncovered)]
        raise MeasureError(f"no output edge within one period of reference edge at {first:.6e} s")

    # Wrap
    half = output_period / 2
    wrapped = np.mod(difference + half, output_period) - half
    # Rounding in mod can return a full period for a tiny negative argument; fold it back.
    return np.where(wrapped >= half, wrapped - output_period, wrapped)


# SPECTRUM

def spur_dbc(output_edges, reference_hz):
    """Reference spur in dBc (one sideband) of a clock from its rising edge times.

    Give at least ten reference periods of edges: the line fit takes up part of the tone,
    so the spur reads about 0.05 dB low at ten periods and 1.4 dB low at two.
    """
    if not reference_hz > 0:
        raise MeasureError(f"reference frequency must be positive, got {reference_hz}")
    edges = _edge_array(output_edges, 3)

    # Whole reference periods
    _, mean_period = _line_fit(edges)
    cycles_per_reference = 1.0 / (mean_period * reference_hz)
    # Allow half an output cycle: the estimated period moves with the modulation, and an edge count
    # of exactly whole reference periods must not drop one.
    whole_periods = math.floor((len(edges) + 0.5) / cycles_per_reference)
    if whole_periods < 1:
        raise MeasureError(
            f"{len(edges)} edges cover less than one reference period ({cycles_per_reference:.3f} cycles)")
    keep = min(len(edges), round(whole_periods * cycles_per_reference))
    edges = _edge_array(edges[:keep], 3)

    # Deviation from the mean period
    intercept, mean_period = _line_fit(edges)
    n = len(edges)
    deviation = edges - (intercept + mean_period * np.arange(n))

    # Component at the reference frequency
    component = 2.0 / n * np.sum(deviation * np.exp(-2j * np.pi * reference_hz * edges))
    amplitude = abs(component)
    beta = 2 * np.pi * amplitude / mean_period
    if beta == 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


# CHECKS

def peak_to_peak(values):
    """Max minus min of a non-empty sequence."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("peak to peak of an empty sequence")
    if np.any(np.isnan(values)):
        raise MeasureError("peak to peak of a sequence with NaN")
    return float(values.max() - values.min())


def worst(values, key="max"):
    """Worst of a list of figures: the largest for key "max", the smallest for "min"."""
    if key not in ("max", "min"):
        raise MeasureError(f"unknown key {key!r}, expected 'max' or 'min'")
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("worst of an empty list")
    if any(math.isnan(value) for value in values):
        raise MeasureError("worst of a list with NaN")
    return max(values) if key == "max" else min(values)
