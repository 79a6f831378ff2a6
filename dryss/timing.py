import numpy as np

from .measure import MeasureError, crossings

SETTLED = (0.1, 0.9)  # data settled within these fractions of VDD


def _edges(name, values):
    """Edge times as a sorted array, refused when empty or not finite."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not len(values):
        raise MeasureError(f"no {name} edges")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} edges contain NaN or infinity")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} edges are not strictly increasing")
    return values


def _wrap(values, period):
    return np.mod(np.asarray(values) + period / 2, period) - period / 2


# LOCK-POINT OFFSET

def lock_offsets(sampling, tap_crossings, reference, divided, period, lock_lead=0.0):
    """e0 of each reference cycle of a free-running run, in seconds.

    sampling are SCLK's rising edges, tap_crossings the tap's rising crossings of its average, reference the pfd's
    replica edges (REFQ rising) and divided DIV's rising edges. Each sampling edge is paired with the first replica edge
    before the next sampling edge, and that replica edge with the nearest DIV edge. DIV's delay from the tap crossing
    that launched it, less REFQ's delay from its sampling edge, is DIV minus REFQ as the loop would show it with the
    crossing lock_lead after the sampling edge, where the sampler holds the tap's average in lock. Taking each delay
    from its own edge keeps the ring's period wander between the two edges out of a run that is not locked. The result
    is wrapped to a ring period, so a DIV edge whole ring cycles away reads the same."""
    if not period > 0:
        raise MeasureError(f"the ring period must be positive, got {period}")
    sampling = _edges("sampling", sampling)
    tap_crossings = _edges("tap crossing", tap_crossings)
    reference = _edges("reference replica", reference)
    divided = _edges("DIV", divided)
    bounds = np.append(sampling[1:], np.inf)
    offsets = []
    for edge, bound in zip(sampling, bounds):
        replica = reference[(reference > edge) & (reference < bound)]
        if not len(replica):
            continue
        replica = replica[0]
        nearest_div = divided[np.argmin(abs(divided - replica))]
        launching = tap_crossings[tap_crossings < nearest_div]
        if not len(launching) or nearest_div - launching[-1] > period:
            continue
        offsets.append(_wrap((nearest_div - launching[-1]) - (replica - edge) + lock_lead, period))
    if not offsets:
        raise MeasureError("no sampling edge has a replica edge and a DIV edge after a tap crossing to pair with")
    return np.array(offsets)


def lock_offset(sampling, tap_crossings, reference, divided, period, lock_lead=0.0):
    """Mean e0 over the run, in seconds (see lock_offsets)."""
    offsets = lock_offsets(sampling, tap_crossings, reference, divided, period, lock_lead)
    # Offsets near half a ring period would wrap to both signs, so they are centred on their median first.
    centre = np.median(offsets)
    return float(centre + np.mean(_wrap(offsets - centre, period)))


def lock_lead(sampling, tap_crossings, period):
    """Mean time from each sampling edge to the nearest rising crossing of the tap's average, in seconds.

    Read from a locked run, this is where the sampler puts the crossing, the lock_lead of lock_offsets."""
    if not period > 0:
        raise MeasureError(f"the ring period must be positive, got {period}")
    sampling = _edges("sampling", sampling)
    tap_crossings = _edges("tap crossing", tap_crossings)
    nearest = np.array([tap_crossings[np.argmin(abs(tap_crossings - edge))] for edge in sampling])
    leads = nearest - sampling
    leads = leads[abs(leads) <= period / 2]
    if not len(leads):
        raise MeasureError("no tap crossing lies within half a ring period of a sampling edge")
    return float(np.mean(leads))


# RETIMING MARGIN

def unclean_windows(time, values, vdd):
    """(start, end) of each transition of a logic signal: from leaving one rail's tenth of VDD to settling in the
    other's."""
    low, high = SETTLED[0] * vdd, SETTLED[1] * vdd
    windows = []
    for edge, start_level, end_level in (("rise", low, high), ("fall", high, low)):
        starts = crossings(time, values, start_level, edge)
        ends = crossings(time, values, end_level, edge)
        for start in starts:
            later = ends[ends >= start]
            if len(later):
                windows.append((float(start), float(later[0])))
    if not windows:
        raise MeasureError("the retimed signal never moves")
    return sorted(windows)


def retiming_margin(clock, windows, period):
    """Margins of a flip-flop's clock edges to its data's unclean windows, in seconds, as (setup, hold).

    The edge that retimes a window is the first clock edge after the window starts. setup is the least time from a
    window's end to that edge, negative when the edge falls inside the window. hold is the least time from the clock
    edge ahead of it to the window's start, which that edge must clear to keep the old value. Windows without a clock
    edge within a ring period on both sides are left out."""
    if not period > 0:
        raise MeasureError(f"the ring period must be positive, got {period}")
    clock = _edges("clock", clock)
    if not len(windows):
        raise MeasureError("no data windows")
    setup, hold = [], []
    for start, end in windows:
        if end < start:
            raise MeasureError(f"a data window ends at {end:.6e} s before it starts at {start:.6e} s")
        following = clock[clock > start]
        preceding = clock[clock <= start]
        if not len(following) or not len(preceding):
            continue
        if following[0] - start > period or start - preceding[-1] > period:
            continue
        setup.append(following[0] - end)
        hold.append(start - preceding[-1])
    if not setup:
        raise MeasureError("no data window has clock edges on both sides within a ring period")
    return float(min(setup)), float(min(hold))
