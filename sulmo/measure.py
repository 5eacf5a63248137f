# ==============================================================================
# measure.py                   Edge, frequency, phase and power measurement
# ==============================================================================
"""Measurements on sampled waveforms. Every function fails loudly on bad input."""

import numpy as np


class MeasureError(ValueError):
    pass


PHASES              = 8
PHASE_STEP_DEG      = 360.0 / PHASES
JITTER_POINTS_DEC   = 1000


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("waveform has fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase strictly")
    return t, v


def _vector(name, values, minimum=1):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name} is not numeric: {exc}") from exc
    if values.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, not of shape {values.shape}")
    if values.size < minimum:
        raise MeasureError(f"{name} holds {values.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return values


def _number(name, value, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name} is not a number: {value!r}") from exc
    if not np.isfinite(value) or (positive and value <= 0):
        raise MeasureError(f"{name} must be {'positive and ' if positive else ''}finite, "
                           f"not {value}")
    return value


def _skip(skip):
    if int(skip) != skip or skip < 0:
        raise MeasureError(f"skip must be a whole number of edges, not {skip}")
    return int(skip)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------
def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated."""
    t, v = _waveform(t, v)
    level = _number("level", level)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def periods(t, v, level, skip=0):
    edges = crossings(t, v, level, "rise")[_skip(skip):]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges after skipping {skip}")
    return np.diff(edges)


def frequency(t, v, level, skip=2):
    """Mean frequency over whole periods, after the first `skip` rising edges."""
    edges = crossings(t, v, level, "rise")[_skip(skip):]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges after skipping {skip}")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def duty_cycle(t, v, level, skip=2):
    """High time over period, averaged over whole periods."""
    rises = crossings(t, v, level, "rise")[_skip(skip):]
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasureError(f"only {rises.size} rising edges after skipping {skip}")

    high = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period at {start:.4e} s")
        high.append((inside[0] - start) / (stop - start))
    return float(np.mean(high))


# ------------------------------------------------------------------------------
# Phase
# ------------------------------------------------------------------------------
def phase_errors(ref_edges, fb_edges, period):
    """FB minus REF for each REF edge that has an FB edge within half a period."""
    ref_edges = np.sort(_vector("reference edges", ref_edges))
    fb_edges = np.sort(_vector("feedback edges", fb_edges))
    period = _number("period", period, positive=True)

    # nearest FB edge on either side
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, fb_edges.size - 1)
    before = np.clip(after - 1, 0, fb_edges.size - 1)
    late = fb_edges[after] - ref_edges
    early = fb_edges[before] - ref_edges
    errors = np.where(np.abs(early) < np.abs(late), early, late)

    paired = np.abs(errors) < period / 2
    if not np.any(paired):
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return ref_edges[paired], errors[paired]


def cycles_held(errors, limit):
    """Consecutive cycles at the end whose error lies within +/- limit."""
    errors = _vector("phase errors", errors, minimum=0)
    limit = _number("limit", limit, positive=True)
    outside = np.nonzero(np.abs(errors) > limit)[0]
    if outside.size == 0:
        return int(errors.size)
    return int(errors.size - 1 - outside[-1])


def phase_spacing_error_deg(edge_lists, period):
    """Worst deviation from 45 degrees between consecutive ring phases PH0..PH7."""
    try:
        edge_lists = list(edge_lists)
    except TypeError as exc:
        raise MeasureError(f"edge lists must be {PHASES} arrays of edge times") from exc
    if len(edge_lists) != PHASES:
        raise MeasureError(f"expected {PHASES} phases of edges, got {len(edge_lists)}")
    period = _number("period", period, positive=True)

    # merge into one edge train
    times = []
    labels = []
    for phase, edges in enumerate(edge_lists):
        edges = _vector(f"PH{phase} edges", edges)
        if np.any(np.diff(edges) <= 0):
            raise MeasureError(f"PH{phase} edges do not increase strictly")
        times.append(edges)
        labels.append(np.full(edges.size, phase))
    times = np.concatenate(times)
    labels = np.concatenate(labels)
    order = np.argsort(times, kind="stable")
    times, labels = times[order], labels[order]

    # the train must step PH0, PH1, ... PH7, PH0 from the first PH0 on
    first = int(np.argmax(labels == 0))
    times, labels = times[first:], labels[first:]
    expected = np.arange(labels.size) % PHASES
    wrong = np.nonzero(labels != expected)[0]
    if wrong.size:
        at = wrong[0]
        raise MeasureError(f"PH{labels[at]} edge at {times[at]:.4e} s arrives where "
                           f"PH{expected[at]} was due")
    if times.size < PHASES + 1:
        raise MeasureError(f"only {times.size} edges from the first PH0 edge, "
                           f"{PHASES + 1} needed for one cycle")

    spacing = np.diff(times) / period * 360.0
    return float(np.max(np.abs(spacing - PHASE_STEP_DEG)))


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------
def integrate_jitter(offset_hz, l_dbc_hz, f_low, f_high, f_carrier):
    """RMS jitter in seconds from single-sideband phase noise L(f) in dBc/Hz."""
    offset_hz = _vector("offset frequencies", offset_hz, minimum=2)
    l_dbc_hz = _vector("phase noise", l_dbc_hz, minimum=2)
    if offset_hz.shape != l_dbc_hz.shape:
        raise MeasureError(f"offsets and phase noise differ in length: "
                           f"{offset_hz.size} and {l_dbc_hz.size}")
    if offset_hz[0] <= 0 or np.any(np.diff(offset_hz) <= 0):
        raise MeasureError("offset frequencies must be positive and increase strictly")
    f_low = _number("f_low", f_low, positive=True)
    f_high = _number("f_high", f_high, positive=True)
    f_carrier = _number("f_carrier", f_carrier, positive=True)
    if not (offset_hz[0] <= f_low < f_high <= offset_hz[-1]):
        raise MeasureError(f"band {f_low:.4g} to {f_high:.4g} Hz is not inside the data "
                           f"({offset_hz[0]:.4g} to {offset_hz[-1]:.4g} Hz)")

    # L in dB is interpolated linearly against log frequency
    decades = np.log10(f_high / f_low)
    count = max(int(np.ceil(decades * JITTER_POINTS_DEC)), 2) + 1
    grid = np.logspace(np.log10(f_low), np.log10(f_high), count)
    grid[0], grid[-1] = f_low, f_high
    level = np.interp(np.log10(grid), np.log10(offset_hz), l_dbc_hz)
    density = 10.0 ** (level / 10.0)

    power = np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(grid))
    return float(np.sqrt(2.0 * power) / (2.0 * np.pi * f_carrier))


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def average_power(t, current, vdd, start, stop):
    """Mean power drawn from a supply whose source current is `current` (ngspice sign)."""
    t, current = _waveform(t, current)
    vdd = _number("vdd", vdd, positive=True)
    start = _number("start", start)
    stop = _number("stop", stop)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s lies outside the run "
                           f"({t[0]:.3e} to {t[-1]:.3e} s)")

    # exact integral of the sampled current between the window ends
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    drawn = -np.interp(grid, t, current)
    charge = np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(grid))
    return float(vdd * charge / (stop - start))
